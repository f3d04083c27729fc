# jetsam-slice

jetsam-slice is a small cell library for the IHP SG13G2 process (the ihp-sg13g2 PDK). It is built around a flip-flop whose slave latch is drawn symmetric. When the latch is released from its balanced state, at power-up or in PUF mode, the value it settles to is set by device mismatch rather than by the circuit. Every flip-flop therefore gives a device-unique bit, and a row of them gives an identifier that needs no extra storage.

We draw every cell with our own C++17 generator, `jetsam-gen`. It has its own geometry core, a rule table for the kit, and its own GDS and LEF writers, so every layout comes from code and can be rebuilt at any time.

## Cells

| Cell | Function |
| --- | --- |
| jetsam_pufdff_1 | 15.36 x 3.78 um. D flip-flop with a symmetric slave latch and outputs Q and Q_N. In normal operation PUF_B is held high and the flip-flop samples D on the rising edge of CLK. While PUF_B and CLK are both low, an equaliser shorts the two slave nodes, and when PUF_B returns high the slave resolves to its mismatch bit. |
| jetsam_tapcap | 0.96 x 3.78 um. Well and substrate ties, placed as the tap cell and as the end cap of each row. |

doc/jetsam_pufdff_1.rst describes the flip-flop's circuit and layout. More slices will follow, together with Liberty and Verilog views, the 32-bit shift and PRBS macro, and an OpenROAD block.

## Tools

| Tool | Used for |
| --- | --- |
| cmake, g++ and make | building `jetsam-gen` and its unit tests |
| python3 with pytest and the klayout module | the pytest suite, which reads the generated GDS and LEF back |
| ngspice | simulation of the cells and the studies |
| KLayout | the kit's DRC deck |
| Magic and Netgen | extraction and LVS |
| `signoff` | the sign-off command on this machine |

## Usage

```sh
make
make test
```

`make` builds the generator and writes the GDS and LEF views of every cell into build/. `make test` runs the generator's unit tests, the pytest suite and `signoff run signoff/jetsam.toml`.

Only `SIGNOFF PASS` on the last line of signoff's output counts as signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, the project's list of open items, which CI prints before the run.

## Repository layout

| Folder | Contents |
| --- | --- |
| generator/ | `jetsam-gen`, its rule table and its unit tests |
| cells/NAME/ | the hand-written CDL schematic of each cell |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | the pytest suite |
| tests/cases/ | inputs that the generator must refuse or accept |
| tests/fixtures/ | reference files that the tests compare against |
| tests/faults/ | deliberate faults that sign-off must catch |
| study/ | simulation studies behind the design choices, such as the equaliser sizing |
| doc/ | design notes |
| lef/ | the committed LEF abstracts, refreshed from build/lef with `make lef-update` |
| build/ | everything that is built (not committed) |
