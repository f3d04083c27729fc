# jetsam-slice

jetsam-slice is a small cell library for the IHP SG13G2 process (the ihp-sg13g2 PDK). It is built around a flip-flop whose slave latch is drawn symmetric. When the latch is released from its balanced state, at power-up or in PUF mode, the value it settles to is set by device mismatch rather than by the circuit. Every flip-flop therefore gives a device-unique bit, and a row of them gives an identifier that needs no extra storage.

We draw every cell with our own C++17 generator, `jetsam-gen`. It has its own geometry core, a rule table for the kit, and its own GDS and LEF writers, so every layout comes from code and can be rebuilt at any time.

## Cells

| Cell | Function |
| --- | --- |
| jetsam_pufdff_1 | 22.56 x 3.78 um. D flip-flop with a symmetric slave latch and outputs Q and Q_N. In normal operation PUF_B is held high and the flip-flop samples D on the rising edge of CLK. While PUF_B and CLK are both low, an equaliser shorts the two slave nodes and two weak bleeders hold them below the latch's trip point, and when PUF_B returns high the slave resolves to its mismatch bit. |
| jetsam_dff_1 | 12.00 x 3.78 um. The conventional baseline: a D flip-flop with Q and Q_N drawn from the same generator routines, devices and sizes as jetsam_pufdff_1, without the symmetry devices, the equaliser and PUF_B. It samples D on the rising edge of CLK. |
| jetsam_scanmux_1 | 3.84 x 3.78 um. Load mux in front of each flip-flop of the macro, Y = LOAD ? PD : SI. |
| jetsam_prbsfb_1 | 7.68 x 3.78 um. PRBS feedback of bit 0, Y = PRBS ? (A ^ B) : SIN, with jetsam_scanmux_1's mux stage. |
| jetsam_spinedrv_4 | 11.52 x 3.78 um. Three buffers of the kit's sg13g2_buf_4 sizes that drive the macro's CLK, PUF_B and LOAD spines from its driver row. |
| jetsam_tapcap | 0.96 x 3.78 um. Well and substrate ties, placed as the tap cell and as the end cap of each row. |

doc/jetsam_pufdff_1.rst describes the flip-flop's circuit and layout, doc/jetsam_dff_1.rst the baseline and how it differs, doc/puf_study.rst the PUF bit after extraction and the baseline's power-up lean, and doc/comparison.rst compares both with the kit's flip-flops. doc/block.rst describes jetsam_block, the first OpenROAD block built with the cells. More slices will follow, together with the 32-bit shift and PRBS macro.

doc/jetsam_scanmux_1.rst and doc/jetsam_prbsfb_1.rst describe the two mux slices, their pins for the macro and their timing at the slow corner (study/mux), and doc/jetsam_spinedrv_4.rst the spine driver, its pins under the spine channel and the spines' loads (study/spine_load).

## Views

| View | Source | Files |
| --- | --- | --- |
| GDS, LEF | `jetsam-gen` | build/gds, build/lef; LEF committed in lef/ |
| CDL | written by hand | cells/NAME/NAME.cdl |
| Verilog | written by hand; the specify numbers come from the typical Liberty through `python3 -m char.specify` | cells/NAME/NAME.v |
| Liberty | our characteriser `python3 -m char`, ngspice on the netlist that `signoff extract` writes | build/lib; committed in lib/ |

Liberty is written for the three corners of the specification (typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C) on the kit's grid of input slew and load. For the flip-flops it describes flip-flop mode only, so jetsam_pufdff_1 has no arc on PUF_B, and the sign-off configuration holds PUF_B high for the logic and arcs checks.

## Tools

| Tool | Used for |
| --- | --- |
| cmake, g++ and make | building `jetsam-gen` and its unit tests |
| python3 with numpy, pytest and the klayout module | the characteriser, and the pytest suite, which reads the generated GDS and LEF back |
| ngspice | characterisation, simulation of the cells and the studies |
| Icarus Verilog, Yosys and Verilator | the tests of the Verilog models and the block's testbench |
| OpenROAD-flow-scripts (in $FLOW_HOME) with OpenROAD | placing and routing the block |
| KLayout | the kit's DRC deck |
| Magic and Netgen | extraction and LVS |
| `signoff` | the sign-off command on this machine |

## Usage

```sh
make
make test
```

`make` builds the generator, writes the GDS and LEF views of every cell into build/, extracts the cells with `signoff extract` and characterises them into build/lib (about 14 minutes on eight cores, 4,000 core-seconds, in the run that doc/runs/char_jetsam.json records). `make block` places and routes jetsam_block (doc/block.rst) into build/block with OpenROAD-flow-scripts, checks its taps and lists the power stripes over its flip-flops, and `make block-sim` runs the block's testbench at RTL and on the flow's synthesised netlist. `make test` runs all of these, the generator's unit tests, the pytest suite and `signoff run signoff/jetsam.toml`.

`make lef-update` and `make lib-update` copy the built LEF and Liberty into lef/ and lib/, and the latter also rewrites the specify numbers of the Verilog models. `make compare` runs the kit's sg13g2_dfrbp_1, sg13g2_dfrbpq_1, sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_4 through the same characteriser and writes the table of doc/comparison.rst.

Only `SIGNOFF PASS` on the last line of signoff's output counts as signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, the project's list of open items, which CI prints before the run.

## Repository layout

| Folder | Contents |
| --- | --- |
| generator/ | `jetsam-gen`, its rule table and its unit tests |
| char/ | the characteriser, the specify filler and the comparison table |
| block/ | the OpenROAD block: RTL, testbench, flow configuration, SDC, tap and PDN scripts, the tap check and the stripe count |
| benches/ | the SPICE benches that `signoff run` simulates for the specification rows (puf_slice, puf_spine, puf_offset) and for the baseline's power-up (dff_slice) |
| cells/NAME/ | the hand-written CDL schematic and Verilog model of each cell |
| lib/ | the committed Liberty, and the summaries of the characterisation runs |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | the pytest suite |
| tests/cases/ | inputs written for the tests: rule tables, netlists, model files and stand-in cells for the benches |
| tests/fixtures/ | reference files that the tests compare against |
| tests/faults/ | deliberate faults, as patches that the faults check of `signoff run` plants in a copy |
| study/ | simulation studies behind the design choices (the equaliser sizing, the power-up balance), the kit's mismatch parameters (mismatch.py), the storage-node capacitance balance (balance.py), the mux slices' slow-corner bench (mux) and the spines' loads (spine_load) |
| doc/ | design notes |
| lef/ | the committed LEF abstracts, refreshed from build/lef with `make lef-update` |
| build/ | everything that is built (not committed) |
