# Function and timing of the mux slices

mux_bench.py runs one extracted cell at one corner: jetsam_scanmux_1, jetsam_prbsfb_1, or the kit's sg13g2_mux2_1 for comparison. The inputs walk every single-input change of the input cube once in each direction, so every arc of the output is met with every setting of the other inputs. The output is read 0.1 ns before the end of each 2 ns step and must lie within 10% of the rail that the cell's function gives. Where it changes, the bench measures the delay from the input's 50% crossing to the output's and the output's 20-80% slew. It prints every step that changes the output, then the largest delay and slew for each input and output edge.

| item | setting |
|---|---|
| deck assembly | the header and trailer of tests/benchrun.py, as signoff puts them in front of a bench: `.lib cornerMOSlv.lib mos_ss`, `.temp 125`, VDD 1.08 V for the default corner `slow_1p08V_125C` |
| inputs | ideal ramps, 100 ps from 0 to 100% |
| load of jetsam_scanmux_1 and sg13g2_mux2_1 | 6.7 fF: jetsam_pufdff_1's D (6.4 fF) and 3 um of Metal2 at 0.1 fF/um |
| load of jetsam_prbsfb_1 | SI of an extracted jetsam_scanmux_1 with LOAD low, and 0.5 fF for 5 um of Metal2 |
| netlists | build/extracted/CELL.spice from `signoff extract signoff/jetsam.toml CELL`, copied into the run folder under build/study/mux first; the result gives the copy's sha256 |
| failures | a netlist without the cell, other ports, a level off the function, or a figure missing or printed twice stops the run with a non-zero exit |

    python3 study/mux/mux_bench.py jetsam_scanmux_1
    python3 study/mux/mux_bench.py jetsam_prbsfb_1
    python3 study/mux/mux_bench.py sg13g2_mux2_1 --netlist build/extracted/sg13g2_mux2_1.spice

## Results

The files in results/ were written by these three commands on the extraction of commit 7ce6ff0. The cell notes of jetsam_scanmux_1 and jetsam_prbsfb_1 give their largest figures.

| file | cell | netlist sha256 |
|---|---|---|
| jetsam_scanmux_1_slow_1p08V_125C.txt | jetsam_scanmux_1 | b33895bd...320d5 |
| jetsam_prbsfb_1_slow_1p08V_125C.txt | jetsam_prbsfb_1 | 0bd7400e...f9cf6 |
| sg13g2_mux2_1_slow_1p08V_125C.txt | the kit's sg13g2_mux2_1 | 87eaefb1...4642a |

tests/test_mux_bench.py checks the walk, the deck's ports, the level check just inside and just outside its limit, missing and repeated figures, and the largest values taken in either order, without ngspice.
