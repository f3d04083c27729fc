# Spine loads of jetsam_spinedrv_4

jetsam_spinedrv_4 drives the four Metal3 spines of jetsam_prbs32 from row 0. This study puts the extracted cell in front of a model of each spine and measures the delay and 20–80% slew of every output at its own pin and at the farthest load pin, at a corner of the specification. The kit's sg13g2_buf_4 drives a copy of the CLK spine in the same run, so that our buffer can be set beside it.

Run it from the project's root after `make views` and `signoff extract signoff/jetsam.toml jetsam_spinedrv_4`:

    python3 study/spine_load/run.py --out study/spine_load/results/slow_1p08V_125C.md

`--corner` takes any corner of signoff/jetsam.limits.toml (default slow_1p08V_125C). The run takes a few seconds on one core and works in build/study/spine_load/.

## Model

| item | value | source |
|---|---|---|
| CLK and PUF_B pins | 32 of each, 2.737 and 1.857 fF | jetsam_pufdff_1 in lib/jetsam_slow_1p08V_125C.lib, the larger of rise and fall |
| LOAD pins | 32, 3.802 fF | jetsam_scanmux_1 in lib/jetsam_slow_1p08V_125C.lib |
| Metal3 | 1.543 ohm and 0.1828 fF a um | OpenROAD's RC fit in the kit's libs.tech/librelane/config.tcl (LAYERS_RC) |
| Metal4 | 0.631 ohm and 0.1665 fF a um | the same file |
| spines | 65 um each, a tap in each of the 16 bit rows (3.78 um apart), the rest beyond the top tap | macro plan |
| CLK and PUF_B stubs | Metal4 from the spine to the pin pad's centre in both columns: CLK 19.86 (A) and 20.34 um (B), PUF_B 22.65 (A) and 22.17 um (B) | pin pads of lef/jetsam_pufdff_1.lef, flop 22.56 um wide, spines at 0.72 and 1.20 um across the 1.92 um channel |
| LOAD stubs | 25.585 um to each mux, 16 on LOAD_A and 16 on LOAD_B, and a 1.44 um Metal4 join in row 0 | jetsam_scanmux_1 3.84 um wide, LOAD pin's centre 1.055 um from its left edge (lef/jetsam_scanmux_1.lef) |
| wires | a pi for each spine segment and each stub; vias left out | |
| inputs | ideal ramps, 0.0966 ns from 20 to 80% | the Liberty tables' second slew |

The PUF_B stubs are longer than CLK's because the flop's PUF_B pad lies 2.3 um further from the channel.

## Results

At slow_1p08V_125C (ss, 1.08 V, 125 C), from results/slow_1p08V_125C.md; delays from the input's 50%, in ps:

| driver | load, fF | delay to far pin, rise / fall | slew at far pin, rise / fall |
|---|---|---|---|
| CLK_SPINE | 206.5 | 369 / 318 | 340 / 273 |
| PUF_B_SPINE | 190.6 | 352 / 303 | 316 / 254 |
| LOAD_SPINE | 282.0 | 450 / 386 | 456 / 366 |
| kit sg13g2_buf_4 into the CLK spine | 206.5 | 366 / 321 | 338 / 272 |

The wires add less than 10 ps between the driver's pin and the farthest pin, and the slew is the same at both. CLK_SPINE is within 3 ps of the kit's buffer in delay and slew (the kit's netlist carries no wiring), and its 0.34 ns slew is less than a seventh of the largest slew of the Liberty tables, 2.507 ns.
