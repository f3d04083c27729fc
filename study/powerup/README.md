# Power-up study for jetsam_pufdff_1

## Overview

The first drawing of jetsam_pufdff_1, extracted, powered up to Q = 1 more often than to Q = 0 (0.575 at 25 C and 0.61 at 125 C in the sign-off rows), while its PUF-mode response did not lean. This study found the paths on edited copies of the extracted netlist, and measured the drawing that removed them. For each netlist it finds the systematic power-up offset, and it counts the share of ones over mismatch samples at a fast and a slow supply ramp and with D low or ramping with VDD.

The netlists are extraction output, so they are not kept in the repository. Each result file gives the sha256 of the netlist it ran on.

| netlist | drawing | sha256 |
|---|---|---|
| build/study/jetsam_pufdff_1.before.spice | the first drawing (commit 9795410), `make extract` | ebc83f0b...a822f |
| build/study/jetsam_pufdff_1.fix1.spice | an intermediate drawing of this change: CLKB off n1T's run over the master only | printed in offset_clkb_track.txt |
| build/study/jetsam_pufdff_1.fix2.spice | an intermediate drawing: as fix1, with G1's column filled with CLKI and G1d's with VSS | printed in offset_columns_clki.txt |
| build/study/jetsam_pufdff_1.after.spice | the drawing of this change, `make extract` | 0b16b9cd...7c860 |

## Operation

The driver is powerup.py, with three commands:

| command | what it runs | prints |
|---|---|---|
| `offset` | powerup_trim.sp on each netlist variant, ramp, supply and temperature | offset in mV, positive where the cell leans to Q = 1 |
| `share` | powerup.sp over seeds 1 to N with mismatch | share of ones with its 95% Wilson interval, unsettled samples, mean and longest settle time |
| `balance` | study/balance.py on nodes s and t | wiring capacitance of S and T by net |

Every command copies the netlist it is given into its work folder before the first run, so a new extraction during a run cannot reach it, and prints the sha256 of that copy.

| item | setting |
|---|---|
| simulator | ngspice 45 with the kit's PSP models, `set num_threads=1` and `OMP_NUM_THREADS=1`, one run folder per worker under build/study/powerup/COMMAND (four workers here) |
| deck assembly | the header and trailer of tests/benchrun.py: `.lib cornerMOSlv.lib mos_tt` for `offset`, `mos_tt_mismatch` with `.option seed=N` for `share` |
| stimulus | VDD ramps from 0 in RAMP with a corner at 90%, CLK stays low and PUF_B follows VDD. D stays low, or ramps with VDD with `--d-high 1`. Q carries 3.5 fF as in benches/puf_slice.sp (Q_N with `--load-on-qn 1`) |
| read | 20 ns after the end of the ramp, with `tran 10p READ 0 50p` |
| failures | a run that ngspice fails, or that does not print its figure once, stops the command with a non-zero exit |

powerup_trim.sp puts a source {plant} in series with the input of I3 and bisects it, from 0.25 mV doubled up to 512 mV, then to 5 uV, until the response (T above S at the read) flips. The driver inserts the source at the gate of the two devices with gate s and a channel terminal on x3 and on y3, and stops if it does not find exactly those two. An offset beyond the search prints as "beyond +512" or "beyond -512".

powerup.sp prints `powerup` (1 when v(Q) is above VDD/2 at the read) and `settle_ns`, from VDD at 90% to the last rise of |v(S) − v(T)| through 0.9 VDD before the read. A sample still below 0.9 VDD at the read prints no response and the whole window as its settle time (21 ns for a 10 ns ramp, 120 ns for 1 us). `share` reports such samples by seed and leaves them out of the share, so they are never counted as a 0 or a 1.

### Netlist variants

A variant is a name from the table below or an edit, and several can be joined with `+` (for example `drop:n1t-clkb+add:n1t-clkb-0.55` sets that capacitor to 0.55 fF). NODES and NETS are net names separated by commas, and `*` stands for any net. An edit that names a net the netlist does not have, or that changes nothing, stops the command.

| edit | effect |
|---|---|
| `drop:NODES-NETS` | removes the capacitors between NODES and NETS |
| `move:NODES-OLD-NEW` | moves the far end of the capacitors between NODES and OLD to NEW |
| `gate:NODES-OLD-NEW` | moves the gate from OLD to NEW on the devices with a channel terminal on NODES |
| `add:A-B-FF` | adds FF fF between A and B |

| variant | edits | meaning |
|---|---|---|
| extracted | none | the netlist as given |
| no_wiring | `drop:*-*` | no wiring capacitors at all |
| slave_no_wiring | `drop:s,t-*` | no wiring capacitors on S and T |
| clock_to_rails | `move:s,t-clkb-vdd+move:s,t-clki-vss` | the couplings of S and T to CLKB and CLKI go to VDD and VSS |
| g3_on_clocks | `gate:t-vdd-clkb+gate:t-vss-clki` | G3 and G1d take their gates from CLKB and CLKI, as G4 and G1 do on S |
| outputs_no_wiring | `drop:n1s,n1t,q,q_n-*` | no wiring capacitors on the output stages |

## Results

Typical process, 1.20 V. Files in results/.

### Systematic offset of the first drawing's variants (offset_before.txt)

No mismatch, 25 C, D low.

| variant | 10 ns ramp (mV) | 1 us ramp (mV) |
|---|---|---|
| extracted | +2.467 | +1.561 |
| no_wiring | −1.572 | −0.236 |
| slave_no_wiring | +1.303 | +1.736 |
| clock_to_rails | +2.529 | +1.748 |
| g3_on_clocks | +1.975 | −0.002 |
| outputs_no_wiring | +1.268 | +0.893 |
| drop:n1t-clkb | +0.092 | +0.119 |

The single capacitor between N1T and CLKB (1.01 fF, with no counterpart on N1S; balance_n1_before.txt) carries nearly all of the offset with D low at both ramps. Moving the clock couplings of S and T to the rails changes little (+2.53 and +1.75 mV), so the unequal CLKB and CLKI couplings of the storage nodes are not the main path. Clocking G3 and G1d removes the offset at 1 us but not at 10 ns.

### The drawings, step by step

No mismatch, 10 ns ramp, 25 C.

| netlist | D low (mV) | D ramping with VDD (mV) | file |
|---|---|---|---|
| first drawing | +2.467 | +9.869 | offset_before.txt, offset_before_dhigh.txt |
| fix1: CLKB off n1T's run | +1.350 | not run | offset_clkb_track.txt |
| fix2: fix1 and the gate columns of G1 (CLKI) and G1d (VSS) filled | +6.506 | not run | offset_columns_clki.txt |
| this drawing: CLKB reaching 0.36 um down G1's column | −0.818 | +1.170 | offset_after.txt, offset_after_dhigh.txt |

The first drawing's offset followed D by 7.4 mV, through the 0.08 fF between S and the MB wall; fix2 cut that to 0.02 fF. With the 1 us ramp the first drawing gave +1.561 and +5.807 mV, and this one −0.389 and +0.771 mV. On this drawing 0.1 fF more from S to VDD moves the offset to −6.295 mV, and 0.1 fF more from T to VDD to +4.471 mV (offset_sensitivity.txt).

### Share of ones

Seeds 1 to 200, mismatch, Q loaded.

| file | netlist | ramp | temperature | D | ones / settled | share | 95% interval |
|---|---|---|---|---|---|---|---|
| share_before_10ns.txt | first | 10 ns | 25 C | low | 115 / 200 | 0.575 | 0.506 to 0.641 |
| share_before_10ns_dhigh.txt | first | 10 ns | 25 C | ramping | 158 / 200 | 0.790 | 0.728 to 0.841 |
| share_before_1us.txt | first | 1 us | 25 C | low | 114 / 200 | 0.570 | 0.501 to 0.637 |
| share_before_1us_125C.txt | first | 1 us | 125 C | low | 83 / 200 | 0.415 | 0.349 to 0.484 |
| share_after_10ns_dhigh.txt | this | 10 ns | 25 C | ramping | 107 / 200 | 0.535 | 0.466 to 0.603 |
| share_after_1us_25C.txt | this | 1 us | 25 C | low | 103 / 200 | 0.515 | 0.446 to 0.583 |
| share_after_1us_125C.txt | this | 1 us | 125 C | low | AFTER_1US_125 |

No sample was unsettled at the read. With the 10 ns ramp and D low the shares are the sign-off rows' (first drawing 0.575 at 25 C and 0.61 at 125 C; this drawing 0.505 and 0.53). On the first drawing the 1 us ramp at 125 C leaned the other way, to Q = 0 (0.415), against 0.61 at 10 ns. No run here explains that reversal; the trim offset of the first drawing at 1 us and 125 C was not run.

### The slow ramp at 125 C

No mismatch, 1.20 V, 125 C, D low (offset_before_125C.txt, offset_after_125C.txt, offset_after_125C_variants.txt).

| netlist | 10 ns ramp (mV) | 1 us ramp (mV) |
|---|---|---|
| first drawing | +3.072 | −2.955 |
| this drawing | +0.326 | −3.354 |
| this drawing, g1d_on_mb (G1d's far side on MB instead of VSS) | +0.479 | +2.334 |
| this drawing, g3_on_clocks | −2.744 | −13.525 |
| this drawing, g1d_on_mb+g3_on_clocks | −1.525 | −0.650 |

At 125 C with the slow ramp the offset is about −3 mV on both drawings, which matches the shares of 0.415 and 0.395. It follows the terminals of the off devices on S and T, not their wiring: moving G1d's far side from VSS to MB, as G1's is, moves it by +5.7 mV, and clocking G3 and G1d by −10 mV. Neither variant is a drawing; g3_on_clocks would turn G3 off while CLK is high, which the flip-flop cannot have, so it stands for dummy clock nodes. The case is open.

### S/T balance (balance_before.txt, balance_after.txt, balance_n1_before.txt, balance_n1_after.txt)

The tables of doc/puf_study.rst and of the cell note's Power-up section.

### Not run

The offsets were not run at other supplies or temperatures, or with the load on Q_N. The shares were not run at other supplies or at a 10 ns ramp with this driver (the sign-off bench covers those), and not with the load on Q_N (see doc/puf_study.rst, Output load). The intermediate drawings were not run with D ramping or with mismatch.

## Checks of the driver

tests/test_powerup.py checks every named variant and edit on a small hand-written netlist (tests/cases/powerup_cell.spice), which must give the expected capacitors and gates; unknown names and garbled or empty edits must fail before any run. The plant must find exactly I3's two devices and fail on copies without them or with a third finger. The share statistics are checked on the Wilson interval of known counts and on made-up samples, where an unsettled sample is reported and not counted. powerup.sp is run on a stand-in cell whose S and T part at set times, just either side of the 0.9 VDD level and of the read time. The offset of powerup_trim.sp on the CDL with the planted source (−1.807 mV at a 10 ns ramp) must agree with a plain bisection of the same source with powerup.sp (−1.804 mV), within 25% or 0.05 mV.

## Commands

From the repository root (35 s for the 10 ns share, 5 min for the offsets and 11 to 14 min for each 1 us share, on four workers):

```
python3 study/powerup/powerup.py balance --netlist build/study/jetsam_pufdff_1.before.spice > study/powerup/results/balance_before.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.before.spice --variant extracted no_wiring slave_no_wiring clock_to_rails g3_on_clocks outputs_no_wiring drop:n1t-clkb --ramp 10n 1u --vdd 1.2 --temp 25 --jobs 4 > study/powerup/results/offset_before.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.before.spice --samples 200 --ramp 10n --vdd 1.2 --temp 25 --jobs 4 > study/powerup/results/share_before_10ns.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.before.spice --samples 200 --ramp 1u --vdd 1.2 --temp 25 --jobs 4 > study/powerup/results/share_before_1us.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.before.spice --samples 200 --ramp 1u --vdd 1.2 --temp 125 --jobs 4 > study/powerup/results/share_before_1us_125C.txt
```

The files of the other runs in the tables above begin with their command lines too.
