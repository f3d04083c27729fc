# Equaliser study for jetsam_pufdff_1

## Overview

The equaliser E of jetsam_pufdff_1 is one NMOS between the slave nodes S and T, with its gate on EQ = NOR(CLKI, PUF_B). While CLK and PUF_B are both low it must pull S and T together against the slave's own loop within a 2 ns pulse, so that the response after release no longer depends on the value that was stored. This study sized E on the hand-written CDL before the layout was drawn, and it is the reason for these features of the cell:

| feature | value | why |
|---|---|---|
| E | one finger, W = 0.96 um | the widest single finger the NMOS row allows under the kit's NWell band; reaches 50 of 50 at every condition below |
| slave latch (G1, G4, I4, I3, G3, G1d) | N and P 0.30 um | a weaker loop lets E equalise at 1.08 V, where 0.42 um devices left 4 of 50 samples repeating the stored value |
| pull-downs MNPDT and MNPDS on the first output stages, gate EQ | 0.42 um | without them the output chain keeps a trace of the stored value through the pulse and feeds it back into S and T (memory of about 1 mV), which caps agreement at 0.92 whatever the width of E |
| bleeders MNBT and MNBS from T and S to VSS, gate EQ | W = 0.15 um, L = 2.00 um | E passes the equalised level, so its gate drive is about half the supply; at 1.08 V and -40 C with slow devices the latch held its stored value against E alone (section Cold corner) |

Two output stages on each storage node (a first inverter, then the driver) stay, because with a single stage a 5 fF load on one output biases the slave by up to 9 mV (table below).

## Operation

All runs use ngspice 45 with the kit's PSP models, one thread per run (`set num_threads=1`) and one run folder per worker (`run/COMMAND/wN`, eight workers here). Each run folder holds a copy of the kit's `.spiceinit`; the driver sets `PDK=ihp-sg13g2` for ngspice.

| item | setting |
|---|---|
| netlist | the CDL with every `M` card turned into an `X` card, because the kit's devices are subcircuits; no layout parasitics |
| nominal | `.lib cornerMOSlv.lib mos_tt` |
| mismatch | `.lib cornerMOSlv.lib mos_tt_mismatch`; every instance draws delvto, factuo, dw and dl while its `mm_ok` is 1, the default |
| seeds | `.option seed=N`, seeds 1 to 50 |
| process spread | not varied |
| stimulus | ideal sources with 50 ps edges; outputs open unless stated |

The agreement bench (puf_agree.sp) writes ones, pulls PUF_B low for 2 ns with CLK low, releases it at 6.025 ns and reads 5 ns later; then it writes zeros, pulses and reads again. A response is 1 when T is above S at the read (Q = 1). A sample agrees when both responses are equal and both have settled. The settle time runs from release to the last time that |v(S) − v(T)| rises through 0.9 VDD before the read; a response below 0.9 VDD at the read counts as unsettled and fails the sample. The memory is the difference between the two leftovers of T − S at the start of the two release edges.

## Results on the netlist before the bleeders

Netlist before_bleeders.cdl, the cell's CDL until the bleeders were added, typical process, seeds 1 to 50, 2 ns pulse. Files in results/.

| W_E (um) | condition | agree | share of ones | settle mean / max (ns) | memory median / max (mV) |
|---|---|---|---|---|---|
| 0.84 | 1.08 V, 25 C | 49/50 | 0.51 | 0.680 / 1.676 | 0.00 / 13.7 |
| 0.84 | 1.20 V, 25 C | 50/50 | 0.50 | 0.497 / 1.013 | 0.00 / 0.0 |
| 0.84 | 1.32 V, 25 C | 50/50 | 0.52 | 0.374 / 0.598 | 0.00 / 0.0 |
| 0.84 | 1.20 V, 125 C | 50/50 | 0.52 | 0.450 / 0.692 | 0.00 / 0.0 |
| **0.96** | 1.08 V, 25 C | 50/50 | 0.52 | 0.716 / 1.374 | 0.00 / 4.7 |
| **0.96** | 1.20 V, 25 C | 50/50 | 0.48 | 0.510 / 0.918 | 0.00 / 0.0 |
| **0.96** | 1.32 V, 25 C | 50/50 | 0.50 | 0.389 / 0.720 | 0.00 / 0.0 |
| **0.96** | 1.20 V, 125 C | 50/50 | 0.52 | 0.465 / 0.715 | 0.00 / 0.0 |

No run was unsettled at the read. 0.84 um already meets 0.95 everywhere, but keeps up to 14 mV of the stored value at 1.08 V; 0.96 um is drawn.

The flip-flop function check (pufdff_function.sp, six rising edges at 1.20 V with PUF_B high, Q and Q_N checked three times after each edge) passes 18 of 18. CLK to Q is 300 ps falling and 341 ps rising without load, longer than the first netlist's 133 to 143 ps because the write now runs through the weak latch and two output stages.

### Variants that led to that netlist

The same bench on edited copies of that CDL in variants/, E at 0.96 um (results/variant_*.txt).

| variant | 1.08 V agree | 1.20 V agree | memory median at 1.20 V (mV) |
|---|---|---|---|
| latch 0.42 um, no pull-downs | 38/50 | 46/50 | 1.14 |
| latch 0.30 um, no pull-downs | 39/50 | 45/50 | 0.68 |
| latch 0.42 um, with pull-downs | 46/50 | 50/50 | 0.00 |
| latch 0.30 um, with pull-downs (drawn) | 50/50 | 50/50 | 0.00 |

### Output load and systematic offset

No mismatch, 1.20 V, 25 C. A source `VOFS S3 S` sits in series with the input of I3, and is bisected between −10 mV and +10 mV to 0.1 mV until the response flips (`reltol=1e-5 vntol=1e-8`). Below the flip point the response is 1 in every case.

| netlist | Q 5 fF, Q_N open | Q_N 5 fF, Q open | both open |
|---|---|---|---|
| before the bleeders (two stages, pull-downs), after ones and after zeros | −0.27 mV | −0.27 mV | −0.27 mV |
| single stages with pull-downs (variants/single_stage_pulldown.cdl) | +9.10 mV | −7.93 mV | −0.20 mV |
| first netlist, single stages, after ones / zeros | +2.15 / +1.29 mV | −1.37 / −2.38 mV | +0.12 / −0.04 mV |

With two stages and the pull-downs the flip point depends neither on the load nor on the stored value.

### Checks of the driver

tests/test_equaliser.py tests the waveform evaluation, the summary and the bisection on made-up inputs, and tests/test_equaliser_ngspice.py compares two figures with a second simulation of the drawn netlist. The settle time of seed 1 at 1.20 V, from the written waveforms, must equal ngspice's own `.meas` of the last 0.9 VDD crossing within 5 ps. The systematic offset found with the series source on I3's input must be matched, with the opposite sense and within 25%, by the one found with the source on I4's input. The clock-to-Q delay of the edge at 6 ns (Q falling), from the written waveforms, must equal ngspice's own `.meas` within 2 ps.

## Cold corner

At 1.08 V and -40 C the latch held its stored value against E alone. E passes the equalised level, about half the supply, so its gate drive is about 0.54 V, near threshold with slow devices, while the latch keeps its gain. The cell now has two bleeders, an NMOS of W = 0.15 um and L = 2.00 um from each storage node to VSS with its gate on EQ. While EQ is high they hold S and T below the latch's trip point, about 0.28 V with slow devices at 1.08 V and -40 C, where the latch has no gain and E has about 0.8 V of gate drive.

Row puf_slice_agree_cold on the extracted cell, 50 samples, from `signoff sim signoff/jetsam.toml puf_slice --corner CORNER --samples 50 --at vdd=1.08 --at temp=-40 --at ramp=10n --at d_high=0 --at load_on_qn=0`:

| cell | ss | tt | ff |
|---|---|---|---|
| E alone (before_bleeders.cdl) | 15/50 | 42/50 | 50/50 |
| bleeders 0.15 / 1.50 um, first drawing | 47/50 | 50/50 | 50/50 |
| bleeders 0.15 / 2.00 um, NWell notched over them (drawn) | 46/50 | 50/50 | 50/50 |

On the drawn cell (ss, 1.08 V, -40 C, seeds 1 to 50; the `signoff sim` decks re-run with a `meas` of T − S 50 ps before each release) T − S at the end of the 2 ns pulse differs by at most 8 uV between the evaluation after ones and the one after zeros, so the stored value no longer reaches the response. The four samples that fail are unsettled at the read, 5 ns after release: they have the smallest leftovers (0.03 to 0.4 mV), and after release the slave needs about 1 ns to rise back to its trip point and then regenerates with a time constant of about 1.1 ns (sample 5). Wider slave inverters resolve them (PMOS of I3 and I4 at 0.60 um: 50/50 in an edited copy of the extracted netlist), but move the power-up offset at a 1 us ramp and 125 C from -2.8 to -6.3 mV, which puts the row puf_slice_powerup_slow at risk; they are not drawn.

The bleeders' length was chosen on edited copies of the extracted netlists in the run folders that `signoff sim` leaves, with the bleeders added as cards or their `l=` changed, re-run with ngspice. The script that made those edits and re-runs, and the one that added the `meas` above, are not in the repository, so these figures cannot be re-made from it; the rows of `signoff run` on the drawn cell can:

| bleeder L, um | ss, 1.08 V, -40 C, of the first drawing | PUF-mode share, tt, 1.08 V, 25 C, 100 samples, cell before the bleeders with them added |
|---|---|---|
| 1.0 | not run | 0.45 |
| 1.5 | 47/50 (drawn) | 0.49 |
| 2.0 | 50/50 | 0.55 |
| 2.5 | 49/50 | not run |

Shorter bleeders pull S and T lower and tip the PUF-mode response towards zero (0.30 with bleeders of 0.30 / 0.50 um, 64 samples); longer ones stretch the slave further. Drawn, 2.00 um made the cell two sites wider than 1.50 um, and the larger storage nodes cost four samples at ss against the edited netlist.

## First netlist

The first sizing runs used an earlier netlist with transmission-gate G3 and G4 and one output inverter on each storage node (first_netlist.cdl); their output is in results/first_netlist/. There, 1.00 um reached 50 of 50 at 1.20 V but only 43 of 50 at 1.08 V, 2.0 um was needed for 50 of 50 at 1.08 V, and a 5 fF load on one output moved the flip point by about ±2 mV. The layout then took the clocked-inverter form of G3 and G4 and two output stages, and the variants above settled the sizes.

## Commands

From the repository root (8 min 41 s on eight workers for the netlist before the bleeders and the variants). The driver's default netlist is the cell's CDL; the results/ files were made while it was the netlist now in before_bleeders.cdl, which `--cdl` names:

```
B=study/equaliser/before_bleeders.cdl
python3 study/equaliser/equaliser.py --cdl $B function > study/equaliser/results/function.txt
python3 study/equaliser/equaliser.py --cdl $B agree --width 0.84 0.96 --vdd 1.08 1.2 1.32 --per-sample > study/equaliser/results/agree_25C.txt
python3 study/equaliser/equaliser.py --cdl $B agree --width 0.84 0.96 --temp 125 --per-sample > study/equaliser/results/agree_125C.txt
python3 study/equaliser/equaliser.py --cdl $B offset > study/equaliser/results/offset.txt
python3 study/equaliser/equaliser.py --cdl study/equaliser/variants/VARIANT.cdl agree --width 0.96 --vdd 1.08 1.2 > study/equaliser/results/variant_VARIANT.txt
python3 study/equaliser/equaliser.py --cdl study/equaliser/variants/single_stage_pulldown.cdl offset > study/equaliser/results/variant_single_stage_pulldown_offset.txt
```

The first netlist's files were made by the same driver while that netlist was the cell's CDL. They are repeated with `--cdl study/equaliser/first_netlist.cdl`, the widths and conditions listed in each file, and for the offsets `offset --width 1.0 --two-stage-variant`.
