# Power-up study for jetsam_pufdff_1

## Overview

The first drawing of jetsam_pufdff_1, extracted, powered up to Q = 1 more often than to Q = 0 (0.575 at 25 C and 0.61 at 125 C in the sign-off rows), while its PUF-mode response did not lean. This study found the paths on edited copies of the extracted netlist, and measured the drawing that removed them. For each netlist it finds the systematic power-up offset, and it counts the share of ones over mismatch samples at a fast and a slow supply ramp and with D low or ramping with VDD. On the drawings before and after the cell's Metal2 was moved off the rail bands it follows the offset over supply ramps from 10 ns to 10 ms, and it tries netlist changes that remove the lean of the slow ramps. The last section gives the slave's redraw that carries the recommended change, G1d's far side on MB and G3 and G1d on a dummy clock pair.

The same driver runs the conventional baseline jetsam_dff_1 (`--cell jetsam_dff_1`), so that the two flip-flops can be compared under the same power-up, on the cell's CDL and on its extracted first drawing.

The netlists are extraction output, so they are not kept in the repository. Each result file gives the sha256 of the netlist it ran on.

| netlist | drawing | sha256 |
|---|---|---|
| build/study/jetsam_pufdff_1.before.spice | the first drawing (commit 9795410), `make extract` | ebc83f0b...a822f |
| build/study/jetsam_pufdff_1.fix1.spice | an intermediate drawing of this change: CLKB off n1T's run over the master only | printed in offset_clkb_track.txt |
| build/study/jetsam_pufdff_1.fix2.spice | an intermediate drawing: as fix1, with G1's column filled with CLKI and G1d's with VSS | printed in offset_columns_clki.txt |
| build/study/jetsam_pufdff_1.after.spice | the drawing of this change, `make extract` | 0b16b9cd...7c860 |
| build/study/jetsam_pufdff_1.m2before.spice | the drawing of commit 53f5105 (this drawing with the PUF_B pad widened), before its Metal2 was moved off the rail bands, `make views extract` | aa692547...5b310 |
| build/study/jetsam_pufdff_1.m2after.spice | the drawing with every Metal2 shape 0.46 um or more from the top and bottom edges (commit 4256821), `make extract` | 4fe4cca9...782aa |
| build/study/jetsam_pufdff_1.redraw.spice | the slave redraw, with G1d on MB and the dummy clock pair, `make extract` | ac037040...cd2c9 |
| build/study/jetsam_dff_1.extracted.spice | jetsam_dff_1's first drawing, `make extract` | d63c32b3...28b8928 |

## Operation

The driver is powerup.py, with three commands:

| command | what it runs | prints |
|---|---|---|
| `offset` | powerup_trim.sp on each netlist variant, ramp, supply and temperature | offset in mV, positive where the cell leans to Q = 1 |
| `offset --seeds 1-20` | as `offset`, and again on each seed with mismatch | each seed's offset, their mean and standard deviation, and the share of ones they predict |
| `share` | powerup.sp over seeds 1 to N with mismatch | share of ones with its 95% Wilson interval, unsettled samples, mean and longest settle time |
| `balance` | study/balance.py on nodes s and t | wiring capacitance of S and T by net |

Every command copies the netlist it is given into its work folder before the first run, so a new extraction during a run cannot reach it, and prints the sha256 of that copy. A CDL (a file ending in .cdl) is copied as an ngspice subcircuit, with the kit's devices as X cards (`cdl_subcircuit` of tests/benchrun.py).

`offset` and `share` take `--cell`, jetsam_pufdff_1 (the default) or jetsam_dff_1. The netlist must hold that subcircuit, and the decks instantiate it with the ports of its .subckt card in their order. Its ports must be D, CLK, Q, Q_N, VDD, VSS and optionally PUF_B, each once. For jetsam_dff_1, which has no PUF_B, the decks' PUF_B source drives a node of its own. A cell name the driver does not know, or a netlist of another cell, stops the command before the first run.

| item | setting |
|---|---|
| simulator | ngspice 45 with the kit's PSP models, `set num_threads=1` and `OMP_NUM_THREADS=1`, one run folder per worker under build/study/powerup/COMMAND (four workers here) |
| deck assembly | the header and trailer of tests/benchrun.py: `.lib cornerMOSlv.lib mos_tt` for `offset`, `mos_tt_mismatch` with `.option seed=N` for `share` and for the seeds of `offset --seeds` |
| stimulus | VDD ramps from 0 in RAMP with a corner at 90%, CLK stays low and PUF_B follows VDD. D stays low, or ramps with VDD with `--d-high 1`. Q carries 3.5 fF as in benches/puf_slice.sp (Q_N with `--load-on-qn 1`) |
| read | 20 ns after the end of the ramp |
| time step | `tran 10p READ 0 TMAX`, with TMAX and the breakpoints below |
| failures | a run that ngspice fails, or that does not print its figure once, stops the command with a non-zero exit |

powerup_trim.sp puts a source {plant} in series with the input of I3 and bisects it, from 0.25 mV doubled up to 512 mV, then to 5 uV, until the response (T above S at the read) flips. The driver inserts the source at the gate of I3's two devices, and stops if it does not find exactly those two. Both have gate s. In jetsam_pufdff_1 the NMOS lies between x3 and VSS and the PMOS between y3 and VDD, and in jetsam_dff_1, where I3 drives T directly, between t and VSS and between t and VDD. Drain and source may come in either order. The rails are new to the rule. On the 26 extracted netlists of jetsam_pufdff_1 in build/study and build/extracted and on its CDL, with the variants extracted, g1d_on_mb and dummy_clocks, it plants exactly the devices that the earlier rule (a channel terminal on x3 and on y3) planted.

With `--seeds FIRST-LAST` (two seeds at least) `offset` runs powerup_trim.sp once without mismatch and once for each seed with mismatch. ngspice keeps a sample's mismatch across `alterparam` and `reset`, so the bisection runs on one sample (checked below). For each condition it prints the systematic offset, the mean and the standard deviation (n − 1) of the seeds' offsets, and the share of ones that these predict, Φ(systematic / sigma). A positive offset leans to Q = 1, so a cell with no systematic offset gives 0.5. A seed without a flip within 512 mV, or a systematic offset beyond it, stops the command, because there is then no spread to give. An offset beyond the search prints as "beyond +512" or "beyond -512".

The times are written with twelve digits. With the six of the earlier runs the read 20 ns after a 10 ms ramp fell on the end of the ramp, so the 10 ms offsets in the tables below were read there. Run again with twelve digits on the Metal2 redraw (offset_10ms_m2after_read.txt) they are unchanged, −22.693 mV at 25 C and −30.057 mV at 125 C, because the latch has long settled by the end of such a ramp. share_m2after_10ms_25C.txt was run with twelve. The time step follows the ramp. Up to a 50 ns ramp the longest step is the 50 ps of the first runs, and above that it is a thousandth of the ramp, so a 100 us ramp takes about a thousand steps instead of two million. Within that limit ngspice's truncation error sets the step, which shortens it where the latch regenerates. A pulse source that drives nothing puts a breakpoint every 1 ns from the end of the ramp to the read. ngspice cuts the step after each breakpoint to a tenth of the spacing and then lets it double, so the step there stays at 0.5 ns or less for 60 to 90 extra time points. `--max-step` sets a finer longest step for every ramp of a command, to check the scaled one. The check is under Results (The time step).

powerup.sp prints `powerup` (1 when v(Q) is above VDD/2 at the read) and `settle_ns`, from VDD at 90% to the last rise of |v(S) − v(T)| through 0.9 VDD before the read. A sample still below 0.9 VDD at the read prints no response and the whole window as its settle time (21 ns for a 10 ns ramp, 120 ns for 1 us). `share` reports such samples by seed and leaves them out of the share, so they are never counted as a 0 or a 1. With slow ramps the settle time mostly measures how long VDD takes to lift |S − T| of a resolved latch through 0.9 VDD (3.5 to 4 ns at 100 us).

### Netlist variants

A variant is a name from the table below or an edit, and several can be joined with `+` (for example `drop:n1t-clkb+add:n1t-clkb-0.55` sets that capacitor to 0.55 fF). `offset` takes several variants and `share` one (`--variant`). NODES and NETS are net names separated by commas, and `*` stands for any net. An edit that names a net the netlist does not have, or that changes nothing, stops the command.

| edit | effect |
|---|---|
| `drop:NODES-NETS` | removes the capacitors between NODES and NETS |
| `move:NODES-OLD-NEW` | moves the far end of the capacitors between NODES and OLD to NEW |
| `gate:NODES-OLD-NEW` | moves the gate from OLD to NEW on the devices with a channel terminal on NODES |
| `channel:NODES-OLD-NEW` | moves the far channel terminal from OLD to NEW on the devices with a channel terminal on NODES |
| `add:A-B-FF` | adds FF fF between A and B |
| `inverter:IN-OUT-LIKE` | adds a copy of the inverter that drives LIKE (its devices, with their sizes and diffusion), with its input on IN and its output on the new net OUT; LIKE must be driven only by devices with one gate, to VDD and to VSS |

| variant | edits | meaning |
|---|---|---|
| extracted | none | the netlist as given |
| no_wiring | `drop:*-*` | no wiring capacitors at all |
| slave_no_wiring | `drop:s,t-*` | no wiring capacitors on S and T |
| clock_to_rails | `move:s,t-clkb-vdd+move:s,t-clki-vss` | the couplings of S and T to CLKB and CLKI go to VDD and VSS |
| g3_on_clocks | `gate:t-vdd-clkb+gate:t-vss-clki` | G3 and G1d take their gates from CLKB and CLKI, as G4 and G1 do on S |
| outputs_no_wiring | `drop:n1s,n1t,q,q_n-*` | no wiring capacitors on the output stages |
| g1d_on_mb | `channel:t-vss-mb` | G1d's far side on MB, as G1's is |
| dummy_clocks | `inverter:vss-dclkb-clkb+inverter:dclkb-dclki-clki+gate:t-vdd-dclkb+gate:t-vss-dclki` | a copy of the clock inverters with its input on VSS gives DCLKB and DCLKI, which sit where CLKB and CLKI sit while CLK is low; G3 takes its NMOS gate from DCLKB and its PMOS gate from DCLKI (always on), G1d the other way round (always off) |
| g3_on_dummy_clocks | `inverter:vss-dclkb-clkb+inverter:dclkb-dclki-clki+gate:x3-vdd-dclkb+gate:y3-vss-dclki` | as dummy_clocks, for G3 only |
| dummy_clocki | `inverter:vdd-dclki-clki+gate:t-vss-dclki` | one inverter with its input on VDD gives DCLKI, for G3's PMOS gate and G1d's NMOS gate; the other gates stay on VDD |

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
| share_after_1us_125C.txt | this | 1 us | 125 C | low | 79 / 200 | 0.395 | 0.330 to 0.464 |
| share_m2before_1us_125C.txt | m2before | 1 us | 125 C | low | 79 / 200 | 0.395 | 0.330 to 0.464 |
| share_m2before_100us_125C.txt | m2before | 100 us | 125 C | low | 10 / 200 | 0.050 | 0.027 to 0.090 |
| share_m2before_candidate_1us_125C.txt | candidate | 1 us | 125 C | low | 110 / 200 | 0.550 | 0.481 to 0.617 |
| share_m2before_candidate_1us_125C_dhigh.txt | candidate | 1 us | 125 C | ramping | 115 / 200 | 0.575 | 0.506 to 0.641 |
| share_m2before_candidate_100us_125C.txt | candidate | 100 us | 125 C | low | 103 / 200 | 0.515 | 0.446 to 0.583 |

"m2before" is the drawing before the Metal2 redraw and "candidate" the recommended variant below (a+b, MB wall on T) on it, run with `share --variant`. The rows of m2before and of the candidate were run with the scaled time step, the others with 50 ps. The candidate's shares agree with its offsets (+0.73, +1.80 and +0.06 mV), which with a spread of 12 mV give 0.52, 0.56 and 0.50. No sample was unsettled at the read. With the 10 ns ramp and D low the shares are the sign-off rows' (first drawing 0.575 at 25 C and 0.61 at 125 C; this drawing 0.505 and 0.53). On the first drawing the 1 us ramp at 125 C leaned the other way, to Q = 0 (0.415), against 0.61 at 10 ns. No run here explains that reversal; the trim offset of the first drawing at 1 us and 125 C was not run.

### The slow ramp at 125 C

No mismatch, 1.20 V, 125 C, D low (offset_before_125C.txt, offset_after_125C.txt, offset_after_125C_variants.txt).

| netlist | 10 ns ramp (mV) | 1 us ramp (mV) |
|---|---|---|
| first drawing | +3.072 | −2.955 |
| this drawing | +0.326 | −3.354 |
| this drawing, g1d_on_mb (G1d's far side on MB instead of VSS) | +0.479 | +2.334 |
| this drawing, g3_on_clocks | −2.744 | −13.525 |
| this drawing, g1d_on_mb+g3_on_clocks | −1.525 | −0.650 |

At 125 C with the slow ramp the offset is about −3 mV on both drawings, which matches the shares of 0.415 and 0.395. It follows the terminals of the off devices on S and T, not their wiring: moving G1d's far side from VSS to MB, as G1's is, moves it by +5.7 mV, and clocking G3 and G1d by −10 mV. Neither variant is a drawing; g3_on_clocks would turn G3 off while CLK is high, which the flip-flop cannot have, so it stands for dummy clock nodes. The sections below follow the case on the drawing before the Metal2 redraw (m2before); the last one gives the redraw.

### The time step (offset_step_m2before.txt, share_m2before_1us_125C_50ps.txt)

m2before, 1 us ramp, 125 C, D low, with the 50 ps step of the first runs (`--max-step 50p`) and with the scaled step (1 ns here).

| run | 50 ps step | scaled step |
|---|---|---|
| trim offset | −3.350 mV, 256 s on one worker | −3.350 mV, 17 s on one worker |
| share of ones, seeds 1 to 200 | 79 / 200, 1101 s on three workers | 79 / 200, 61 s on four workers (share_m2before_1us_125C.txt) |

Both bisections end at −3.34961 mV. Every one of the 200 samples gives the same response with both steps, and the same settle time to 0.01 ps (compared seed by seed in the run folders). The machine was shared with other runs, so the times are rough. In runs of a copy of powerup_trim.sp without the breakpoints (not kept), a longest step of a two-hundredth of the ramp gave −3.357 mV at 1 us and 125 C, a fiftieth −3.045 mV and a twentieth −0.295 mV, so the step must not be much coarser than it is. At 10 us and 100 us a two-hundredth and a five-thousandth of the ramp gave the same offsets to 5 uV, and at 1 ms (25 C and 125 C) and 10 ms (25 C) a ten-thousandth gave the offsets of the scaled step within 0.004 mV.

### Offset against the ramp (offset_ramps_m2before.txt, offset_ramps_m2before_slow.txt, offset_ramps_m2before_dhigh.txt)

m2before, no mismatch, 1.20 V. The 10 ms rows with D ramping are from offset_candidates_m2before_dhigh.txt.

| ramp | 25 C, D low (mV) | 125 C, D low (mV) | 25 C, D ramping (mV) | 125 C, D ramping (mV) |
|---|---|---|---|---|
| 10 ns | −0.807 | +0.338 | +1.186 | +1.670 |
| 100 ns | −0.881 | +0.518 | +0.713 | +2.049 |
| 1 us | −0.381 | −3.350 | +0.779 | +1.240 |
| 10 us | +0.396 | −19.033 | +1.697 | +0.295 |
| 100 us | −3.451 | −28.951 | +1.045 | −0.010 |
| 1 ms | −16.576 | −29.963 | +0.439 | −0.127 |
| 10 ms | −22.686 | −30.057 | +0.080 | −0.139 |

1 us is not the worst case. With D low the offset grows with the ramp time and levels off near −30 mV at 125 C from 100 us on. At 25 C the leakage is smaller and the same growth comes later (−3.5 mV at 100 us, −16.6 mV at 1 ms, −22.7 mV at 10 ms). With D ramping the offset stays within ±2.1 mV at every ramp. At 100 us and 125 C the share of ones is 10 of 200 (0.050, 0.027 to 0.090). A spread of 12 mV would give 0.008 for −29 mV, so the random spread seems to be larger at slow ramps, where leakage mismatch adds to it, but the share is far outside the band either way.

### Where the slow-ramp offset comes from

During a slow ramp the latch resolves only once VDD passes about 0.35 V (at 1 us and 125 C, T − S goes from −8 mV at 0.30 V to −0.42 V at 0.42 V). Until then S and T sit near the operating point that the leakage around them sets, and the two sides differ in two ways.

- The far side of G1 is MB, which follows VDD with D low (within 2 mV of it from 0.25 V on), while the far side of G1d is VSS. In a run with a probe on every terminal at S and T (1 us, 125 C, not kept), G1's terminals fed 0.09 to 0.23 nA into S and G1d's drew 0.10 to 0.26 nA out of T while VDD rose from 0.05 to 0.33 V. So S ends up higher and the cell powers up to Q = 0. With D ramping MB stays low, both far sides are low and the offset stays small.
- Below about 0.25 V the clock inverters do not reach the rails. CLKI sits about 80 mV above VSS at VDD = 0.18 to 0.2 V, and CLKB below VDD. G4 and G1 see these levels, while G3 and G1d see the rails.

The slower the ramp, the closer S and T stay to that operating point, so the offset levels off at its quasi-static value.

### Fix candidates for the slow ramp (offset_candidates_m2before*.txt)

m2before with netlist edits, no mismatch, 1.20 V. a is g1d_on_mb and b is dummy_clocks. "MB wall on T" adds `add:t-mb-0.024`, the mirror image on T of the 0.024 fF between S and the MB wall (balance_m2before.txt), which T would take if G1d's far-side column were MB instead of VSS. Variants marked "not drawable" use CLKB and CLKI themselves and would turn G3 off while CLK is high.

D low, offset in mV:

| variant | 10 ns 25 C | 10 ns 125 C | 1 us 25 C | 1 us 125 C | 100 us 25 C | 100 us 125 C | 10 ms 25 C | 10 ms 125 C |
|---|---|---|---|---|---|---|---|---|
| extracted | −0.807 | +0.338 | −0.381 | −3.350 | −3.451 | −28.951 | −22.686 | −30.057 |
| a | −0.799 | +0.486 | −0.240 | +2.334 | +1.975 | +0.311 | +0.189 | +0.186 |
| b | −1.131 | −1.369 | −1.623 | −8.850 | −7.854 | −32.318 | −24.787 | −32.994 |
| a+b | −0.955 | −0.182 | −0.729 | +0.424 | +0.354 | +0.049 | +0.018 | −0.002 |
| a+b, MB wall on T | +0.252 | +0.721 | −0.049 | +0.729 | +0.557 | +0.057 | +0.021 | +0.002 |
| a+b, MB wall on T, 4.4 fF on DCLKB and 5.2 fF on DCLKI to VSS | −0.193 | +0.393 | +0.021 | +2.330 | +1.865 | +0.123 | +0.061 | +0.002 |
| a, dummy clocks on G3 only (g3_on_dummy_clocks) | −0.990 | −0.264 | −0.818 | +0.178 | +0.186 | −0.342 | −0.221 | −0.385 |
| a, dummy clocks on G1d only | −0.768 | +0.580 | −0.158 | +2.639 | +2.201 | +0.686 | +0.420 | +0.561 |
| a, one dummy inverter (dummy_clocki) | −0.826 | +0.150 | −0.537 | +0.631 | +0.502 | −0.436 | −0.311 | −0.475 |
| G1d's far side on VDD (`channel:t-vss-vdd`) | −0.803 | +0.646 | −0.080 | +5.256 | +4.576 | +1.486 | +1.029 | +1.252 |
| g3_on_clocks, not drawable | −1.373 | −2.736 | −2.041 | −13.525 | −11.756 | −32.580 | −24.904 | −32.994 |
| a, g3_on_clocks, not drawable | −1.311 | −1.518 | −1.189 | −0.650 | −0.459 | +0.076 | +0.037 | +0.002 |
| a, g3_on_clocks, MB wall on T, not drawable | −0.092 | −0.568 | −0.494 | −0.322 | −0.240 | +0.084 | +0.045 | +0.002 |

D ramping with VDD, offset in mV:

| variant | 10 ns 25 C | 10 ns 125 C | 1 us 25 C | 1 us 125 C | 100 us 25 C | 100 us 125 C | 10 ms 25 C | 10 ms 125 C |
|---|---|---|---|---|---|---|---|---|
| extracted | +1.186 | +1.670 | +0.779 | +1.240 | +1.045 | −0.010 | +0.080 | −0.139 |
| a | +1.182 | +1.752 | +0.850 | +3.936 | +3.389 | +3.244 | +2.338 | +2.908 |
| a+b | +1.041 | +1.197 | +0.455 | +2.111 | +1.795 | +0.326 | +0.186 | +0.002 |
| a+b, MB wall on T | +0.146 | +0.506 | −0.080 | +1.803 | +1.568 | +0.307 | +0.174 | +0.002 |
| a+b, MB wall on T, loaded dummy clocks | −0.287 | +0.193 | −0.006 | +3.037 | +2.482 | +0.205 | +0.115 | +0.002 |
| a, dummy clocks on G3 only | +1.014 | +1.104 | +0.357 | +1.932 | +1.717 | +1.615 | +1.135 | +1.369 |
| a, one dummy inverter | +1.170 | +1.467 | +0.592 | +2.342 | +1.998 | +0.447 | +0.283 | +0.096 |
| G1d's far side on VDD | +1.189 | +1.982 | +1.080 | +9.822 | +9.061 | +31.541 | +25.959 | +32.689 |
| a, g3_on_clocks, MB wall on T, not drawable | −0.049 | −0.615 | −0.502 | −0.088 | −0.037 | +0.084 | +0.045 | +0.002 |

Neither change works alone. a removes the slow-ramp lean (10 ms: +0.19 mV) but leaves +2.3 mV at 1 us and 125 C and +2.3 to +3.9 mV with D ramping from 1 us on, and b alone makes the slow ramps worse, because G1d, with G1's gate levels, then leaks to VSS as readily as G1 leaks to MB. Together they take the offset at 10 ms to within 0.02 mV at both temperatures and with either D. At that point each storage node has the same leakage network around it: an off gate to MB and a pass gate into its inverter, with the same gate levels on both sides at every VDD.

We recommend a+b, with G1d's far-side column drawn as MB, the mirror image of G1's MB wall (a+b, MB wall on T). It stays within 0.73 mV with D low and 1.8 mV with D ramping over every ramp and temperature run, and the mirrored wall takes the D dependence at 10 ns and 25 C from 2.0 mV (−0.955 and +1.041) to 0.1 mV. The rest of the D dependence, at 1 us and 125 C and at 100 us and 25 C, comes from the dummy clocks themselves. DCLKB and DCLKI carry only the gates they drive and no wiring, so at the 1 us ramp they reach the rails sooner than CLKB and CLKI (in a probe run at 125 C, not kept, CLKI was 76 mV and DCLKI 14 mV at VDD = 0.2 V). With G3 and G1d on the real clocks the D dependence goes away (last rows), but that is not a drawable circuit. Loading the dummy clocks to VSS with the wiring of the real ones makes it worse, so we did not pursue matching them further. Two cheaper forms were tried. Dummy clocks on G3 only leave 1.4 mV at 10 ms with D ramping, because G1d's gates then differ from G1's. One inverter for DCLKI only is within 0.83 mV with D low and 2.34 mV with D ramping.

MB follows D, so the wire that takes MB to G1d's far side at the T end must couple to S and T equally, or keep away from both. The first drawing's 0.08 fF from S to MB gave 7.4 mV of D dependence at 10 ns (The drawings, step by step).

### The Metal2 redraw (balance_m2before.txt, balance_m2after.txt, offset_ramps_m2after*.txt, offset_candidate_m2after*.txt, share_m2after_*.txt)

The Metal2 redraw keeps every Metal2 shape 0.46 um or more from the cell's top and bottom edges, so that the block's power grid can drop via stacks onto the rails. The n1, CLKB, CLKI and EQ tracks moved inside those bands, CLKB's run over the master moved with n1T's to stay 0.89 um above it, G1's and G1d's Metal2 risers start higher, and the shield, which the n1 tracks now cut off from VSS, is tied to VDD. The gate-column trim of the drawing before (CLKB 0.36 um down G1's column) is unchanged.

Wiring capacitance of S and T by net, fF (typical extraction, `balance`):

| net | s − t, m2before | s − t, m2after |
|---|---|---|
| clkb | +0.375 | +0.315 |
| clki | +0.441 | +0.371 |
| eq | +0.005 | +0.000 |
| mb | +0.024 | +0.024 |
| n1s | +0.056 | +0.051 |
| n1t | −0.080 | −0.098 |
| VDD | −0.459 | −0.430 |
| VSS | −0.532 | −0.461 |
| total | −0.170 (−5.50%) | −0.227 (−7.52%) |

Both nodes gained coupling to VDD from the shield (S +0.130 fF, T +0.100 fF) and lost it to VSS, and S lost 0.056 fF to CLKB, so S's share of the nets that rise with VDD went down by about 0.03 fF against T's. With the sensitivity of −5.5 mV for 0.1 fF more from S to VDD, that is about +1.7 mV, and the trim offset at 10 ns and 25 C moved by +1.5 mV.

Trim offset of the Metal2 redraw against the ramp, no mismatch, 1.20 V, mV (m2before in brackets):

| ramp | 25 C, D low | 125 C, D low | 25 C, D ramping | 125 C, D ramping |
|---|---|---|---|---|
| 10 ns | +0.662 (−0.807) | +0.924 (+0.338) | +2.900 (+1.186) | +2.459 (+1.670) |
| 100 ns | +0.275 (−0.881) | +0.896 (+0.518) | +2.041 (+0.713) | +2.471 (+2.049) |
| 1 us | +0.240 (−0.381) | −2.900 (−3.350) | +1.525 (+0.779) | +1.619 (+1.240) |
| 10 us | +0.686 (+0.396) | −19.064 (−19.033) | +2.006 (+1.697) | +0.264 (+0.295) |
| 100 us | −3.115 (−3.451) | −28.971 (−28.951) | +1.314 (+1.045) | −0.018 (−0.010) |
| 1 ms | −16.631 (−16.576) | −29.967 (−29.963) | +0.396 (+0.439) | −0.127 (−0.127) |
| 10 ms | −22.693 (−22.686) | −30.057 (−30.057) | +0.072 (+0.080) | −0.139 (−0.139) |

The fast ramps moved by +0.4 to +1.7 mV, as the wiring did; from 10 us on the offsets are those of the drawing before to 0.35 mV, because they are set by leakage, not wiring. Shares of the Metal2 redraw, 200 samples:

| file | ramp | temperature | D | ones / settled | share | 95% interval |
|---|---|---|---|---|---|---|
| share_m2after_1us_25C.txt | 1 us | 25 C | low | 106 / 200 | 0.530 | 0.461 to 0.598 |
| share_m2after_1us_125C.txt | 1 us | 125 C | low | 82 / 200 | 0.410 | 0.344 to 0.479 |
| share_m2after_100us_125C.txt | 100 us | 125 C | low | 10 / 200 | 0.050 | 0.027 to 0.090 |
| share_m2after_10ns_dhigh.txt | 10 ns | 25 C | ramping | 119 / 200 | 0.595 | 0.526 to 0.661 |
| share_m2after_1us_125C_dhigh.txt | 1 us | 125 C | ramping | 112 / 200 | 0.560 | 0.491 to 0.627 |
| share_m2after_10ms_25C.txt | 10 ms | 25 C | low | 18 / 200 | 0.090 | 0.058 to 0.138 |

At 1 us the sign-off row puf_slice_powerup_slow, which counts the same condition with benches/puf_slice.sp over its own 200 samples, also gives 0.41, just inside the 0.40 of the row. The rows puf_slice_powerup_slow_dhigh, puf_slice_powerup_100us_hot and puf_slice_powerup_10ms count 112, 10 and 18 of 200 in `signoff run --only spec`, the same as the three files of those conditions here (doc/puf_study.rst, Results). With D ramping at 10 ns the share went from 0.535 (share_after_10ns_dhigh.txt) to 0.595, at the top of the band that the rows ask with D low. The gate-column trim was not set again: a longer CLKB reach moves every offset negative, which would centre D low and D ramping at 10 ns but take the 1 us row below 0.40. The slow ramps need the circuit change below in any case.

The recommended candidate on the Metal2 redraw (offset_candidate_m2after.txt, offset_candidate_m2after_dhigh.txt), mV:

| D | 10 ns 25 C | 10 ns 125 C | 1 us 25 C | 1 us 125 C | 100 us 25 C | 100 us 125 C | 10 ms 25 C | 10 ms 125 C |
|---|---|---|---|---|---|---|---|---|
| low | +1.795 | +1.580 | +0.764 | +1.451 | +1.100 | +0.049 | +0.018 | +0.002 |
| ramping | +1.834 | +1.490 | +0.787 | +2.475 | +2.064 | +0.307 | +0.174 | +0.002 |

It holds within 2.5 mV everywhere and removes the slow-ramp lean as it did on m2before; its remaining +1.5 to +1.8 mV at 10 ns is the wiring shift above, which a new gate-column trim would take out.

The candidate was not drawable on that floorplan (it is drawn in the redraw below). G1d's far side is at the T end of the slave, 7.2 um from the MB wall, and no Metal2 track crossed the slave for MB: the n1T and n1S columns, which join each first stage's drains between the n1 track and a via below the EQ track, block every track but EQ's, and Metal1 there carries the S and T crossovers. Taking MB to G1d needs a new floorplan of the slave (for example G1 and G1d beside one MB wall, or the first stages' drains joined outside the crossovers), with new trim and balance runs, and the dummy clock inverters need room too.

### The slave redraw (balance_redraw.txt, offset_ramps_redraw*.txt, share_redraw_*.txt)

The slave redraw carries the recommended change: G1d's far side is an MB wall, the mirror image of G1's, and G3 and G1d take their gates from a dummy clock pair at the right end of the cell (DCLKB from an inverter with its input on VSS, DCLKI from a second one; both 0.30 um, the slave's width). The floorplan changed to make room for MB across the slave:

- Each first stage's NMOS drain sits at the end of its diffusion, and a poly jumper J in the gap beside it runs under the crossovers to the PMOS drain. The n1 columns no longer need a Metal2 riser, so n1T and n1S each leave on one Metal2 run, on the lowest track.
- Metal2 runs on seven tracks at the Metal2 pitch, centred on E's pad. Over the slave: n1 (−3), MB and the clocks to G1's NMOS gate (−2), MB and EQ over the S crossover (−1), EQ on E's pad (0), EQ over the T crossover (+1), CLKI and DCLKI to G4's and G3's PMOS gates (+2). The left half's Metal2 and Via1 are exact mirror images of the right half's (tests/test_symmetry.py). MB runs on track −1 over G1's column and on −2 across the slave, 0.27 um below the S crossover's lower edge and 0.21 um below the EQ line that covers that crossover.
- EQ lies over both crossovers and on the middle track, in mirror image, so it couples to S and T alike (+0.001 fF apart) when it falls at the release. E's, PDT's and PDS's gates reach on under the T crossover, as they reach under the S crossover below E's pad.
- Over the D pin two Metal2 tracks stay free, and the clocks and EQ step one track each to their slave tracks beside the master's supply stubs, so that OpenROAD's router finds access points for D (it found none while n1T ran a second track over the master).

The cell grew from 32 to 39 sites (18.72 um): the dummy clock pair and its gap take about 3.5 sites and the two jumpers 3.

Wiring capacitance of S and T by net, fF (balance_redraw.txt):

| net | s | t | s − t |
|---|---|---|---|
| clkb / dclkb | 0.588 / 0.098 | 0.094 / 0.503 | +0.494 / −0.405 |
| clki / dclki | 0.211 / 0.035 | 0.032 / 0.358 | +0.179 / −0.323 |
| eq | 0.325 | 0.323 | +0.001 |
| mb | 0.094 | 0.090 | +0.004 |
| n1s / n1t | 0.232 / 0.024 | 0.054 / 0.261 | +0.178 / −0.238 |
| VDD / VSS | 0.290 / 0.478 | 0.521 / 0.426 | −0.231 / +0.052 |
| total | 3.261 | 3.549 | −0.287 (−8.4%) |

Each clock couples to its own storage node and the dummy clock to the other in mirror image. MB now differs by 0.004 fF, against 0.024 fF on the drawing before, and EQ by 0.001 fF.

Trim. The T crossover runs nearer the PMOS side, whose nets rise with the supply, so T takes more of them than S: a first version of the redraw with every fill in mirror image gave +8.8 mV at 10 ns and 25 C. Three Metal1 fills beside the storage walls set the balance, each a departure from the mirror image: CLKI reaches 0.17 um above G4's PMOS pad where DCLKI fills G3's column to the top, DCLKB fills G3's column only 0.57 um down from its NMOS pad where CLKB fills G4's to the NMOS row's bottom, and DCLKB starts 0.04 um higher in G1d's column than CLKB in G1's. They were set with runs at 10 ns and 25 C until D low and D ramping lay within 0.15 mV of zero (−0.14 and −0.09 mV). Drawings tried on the way, whose netlists are not kept, put CLKB and DCLKB instead of EQ over the S crossover (PUF-mode offset 2.65 mV at the fast corner in `signoff run --only spec`, PUF-mode share 0.38, because EQ then coupled to T more than to S), and moved the output drivers in beside the slave (D and Q without router access).

Trim offset of the slave redraw against the ramp, no mismatch, 1.20 V, mV (offset_ramps_redraw.txt, offset_ramps_redraw_dhigh.txt):

| ramp | 25 C, D low | 125 C, D low | 25 C, D ramping | 125 C, D ramping |
|---|---|---|---|---|
| 10 ns | −0.143 | −0.787 | −0.092 | −0.963 |
| 100 ns | −0.396 | −1.240 | −0.072 | −0.955 |
| 1 us | −0.686 | −1.271 | −0.439 | −0.514 |
| 10 us | −1.135 | −0.213 | −0.822 | +0.553 |
| 100 us | −1.271 | +0.459 | −0.600 | +0.939 |
| 1 ms | −0.385 | +0.439 | +0.107 | +0.857 |
| 10 ms | +0.150 | +0.439 | +0.342 | +0.854 |

Every entry lies within ±1.3 mV, inside the ±2.5 mV aimed at; the drawing before reached −30 mV from 100 us on at 125 C. D moves the offset by at most 0.77 mV (10 us, 125 C), against 2.2 mV before at 10 ns and 25 C.

Shares of the slave redraw, seeds 1 to 200 (`share`, the study driver):

| file | ramp | temperature | D | ones / settled | share | 95% interval |
|---|---|---|---|---|---|---|
| share_redraw_1us_125C.txt | 1 us | 125 C | low | 103 / 200 | 0.515 | 0.446 to 0.583 |
| share_redraw_1us_125C_dhigh.txt | 1 us | 125 C | ramping | 106 / 200 | 0.530 | 0.461 to 0.598 |
| share_redraw_100us_125C.txt | 100 us | 125 C | low | 102 / 200 | 0.510 | 0.441 to 0.578 |
| share_redraw_10ms_25C.txt | 10 ms | 25 C | low | 102 / 200 | 0.510 | 0.441 to 0.578 |

The rows puf_slice_powerup_slow, puf_slice_powerup_slow_dhigh, puf_slice_powerup_100us_hot and puf_slice_powerup_10ms count the same 103, 106, 102 and 102 of 200 in `signoff run --only spec` on this drawing, and every slice row passes there (doc/puf_study.rst, Results). No sample was unsettled at the read. The systematic PUF-mode offset of that run is 0.49 to 0.62 mV at the three corners (0.44 to 0.47 mV on the drawing before).

### The bleeders (balance_bleeders.txt, offset_ramps_bleeders*.txt)

The bleeders BT and BS (0.15 / 2.00 um, S and T to VSS, gate EQ) widen the slave by 3.86 um about its axis, so both crossovers grow by that much. Over the NWell the T crossover took 0.20 fF more from VDD and the S crossover 0.02 fF (`balance` of that drawing's extracted netlist, whose output is not kept in results/), which gave +9.4 mV at 10 ns and 25 C (`offset`, not kept either) and a power-up share of 0.77 in `signoff run --only spec`. The drawn cell notches the NWell band over the bleeders and E, up to 3.55 um, so that both crossovers run over the substrate there (netlist build/study/jetsam_pufdff_1.bleeders.spice, `make extract`, sha256 d81efac9...3ed15):

| net | s | t | s − t |
|---|---|---|---|
| VDD | 0.283 | 0.583 | −0.300 |
| VSS | 0.628 | 0.654 | −0.026 |
| EQ | 0.519 | 0.511 | +0.008 |
| s to t | 1.401 | 1.401 | 0 |
| total | 4.137 | 4.564 | −0.428 |

Trim offset of the bleeders' drawing against the ramp, no mismatch, 1.20 V, mV:

| ramp | 25 C, D low | 125 C, D low | 25 C, D ramping | 125 C, D ramping |
|---|---|---|---|---|
| 10 ns | +0.592 | −0.729 | +0.834 | −0.689 |
| 100 ns | +0.154 | −1.982 | +0.623 | −1.463 |
| 1 us | −0.643 | −2.783 | −0.213 | −1.014 |
| 10 us | −2.799 | −0.186 | −2.111 | +0.783 |
| 100 us | −3.865 | +0.424 | −1.443 | +0.557 |
| 1 ms | −0.326 | +0.490 | +0.178 | +0.580 |
| 10 ms | +0.150 | +0.498 | +0.197 | +0.580 |

The slow ramps at 25 C and 1 us at 125 C moved by −1.5 to −2.6 mV against the slave redraw, and 10 us and 100 us at 25 C with D low lie outside the ±2.5 mV aimed at; no row is at those two. Most of it comes with the devices, not the wiring: the slave redraw's netlist with the two bleeders added as cards (an edit made outside the repository, not kept) gave −3.56 mV at 1 us and 125 C and −4.47 mV at 100 us and 25 C, and with their gates on VSS instead of EQ −1.98 and −2.20 mV (−1.27 and −1.27 mV without them). That points at EQ, which the NOR does not hold low while VDD is below threshold, so that the bleeders conduct a little during the ramp. The rows hold: 0.465 at 1 us and 125 C (0.525 with D ramping), 0.58 at 100 us and 125 C and 0.575 at 10 ms and 25 C (*jetsam_pufdff_1*, Power-up).

### PUF_B from jetsam_spinedrv_4 (spine_shares.txt)

In jetsam_block PUF_B reaches the register through the PUF_B buffer of jetsam_spinedrv_4, whose output lags VDD while VDD is low, so EQ is not held low early in the ramp and E and the bleeders act there. benches/puf_spine.sp as at commit 8d8da8b was the power-up case of benches/puf_slice.sp with that driver: the buffer's input follows VDD, its CLK and LOAD inputs are low, its output carries the flip-flop under test, 7 x 1.93 fF for the other bits' PUF_B pins and the 10.6 fF of wire that the routed block gives puf_b_spine, CLK is held at VSS by an ideal source, D is low and Q carries 8.2 fF (the next bit's D pin and the routed q[0]). It is run by `signoff sim`, not by this driver. Shares of ones, 200 samples each, on the extracted cells of the drawn cell:

| ramp | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| 1 ns | 0.475 | 0.48 | 0.465 |
| 10 ns | 0.495 | 0.50 | 0.505 |
| 1 us | 0.525 | 0.47 | 0.545 |
| 10 us | 0.51 | 0.43 | 0.575 |
| 100 us | 0.485 | 0.495 | 0.56 |
| 1 ms | 0.52 | 0.52 | 0.52 |
| 10 ms | 0.53 | 0.525 | 0.535 |

The 100 us column is the row puf_spine_powerup_100us. The same mismatch sample mostly gives the same bit at every corner: at 100 us, 176 of the 200 typical-corner bits equal the slow corner's and 179 the fast corner's (the run folders of the command below, compared seed by seed by a script that is not kept). A source that drives nothing puts a breakpoint every 0.5 ns from the end of the ramp to the read; without it the steps of a 10 ms ramp ran on to the read, and one slow-corner sample was still 12.6 mV apart there and gave no figure.

### CLK from sg13g2_and2_1 (spine_and2_shares.txt)

In jetsam_block CLK comes from u_clock_and, an sg13g2_and2_1 whose inputs are low at power-up, and the gate carries sixteen CLK pins. Since commit 05e8a72 benches/puf_spine.sp drives CLK that way: the flip-flop under test, one jetsam_pufdff_1 instance of m=7 and one jetsam_dff_1 of m=8 on the gate's output, their PUF_B pins and 10.6 fF of wire on the buffer. Each pin's clock inverter couples CLK to the rising supply, and the gate's output NMOS holds it at VSS only once VDD passes its threshold, so CLK sits near half VDD while the latch gains (the cell note, *jetsam_pufdff_1*, section Power-up, gives the mechanism). Shares of ones, 200 samples each, `signoff sim` on the extracted cells:

| ramp | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| 10 ns | 0.625 | 0.665 | 0.64 |
| 1 us | 0.69 | 0.84 | 0.715 |
| 100 us | 0.82 | 0.56 | 0.985 |

The 100 us row is puf_spine_powerup_100us and the others puf_spine_powerup_short; both are pending. All 1,800 runs gave a bit. With ngspice's default current tolerance one sample at 1 us stopped on a time step too small at clk, so the bench sets abstol=1e-14.

### The baseline jetsam_dff_1, schematic (offset_dff_schematic_10ns_seeds.txt, share_dff_schematic_10ns.txt)

The CDL of jetsam_dff_1 (sha256 ee829a5e...0b30c3), 1.20 V, 25 C, 10 ns ramp, D low, Q loaded. These are schematic runs, without wiring. The extracted runs will follow the layout.

| figure | value |
|---|---|
| systematic offset, no mismatch | −6.553 mV |
| offset over seeds 1 to 20, mean | −4.910 mV |
| offset over seeds 1 to 20, standard deviation | 12.169 mV |
| predicted share of ones, Φ(−6.553 / 12.169) | 0.295 |
| counted share of ones, seeds 1 to 200 (`share`) | 66 / 200 = 0.330, 95% interval 0.269 to 0.398 |
| longest settle time of the 200 samples | 0.161 ns (seed 2) |

The prediction lies inside the counted share's interval. Seed by seed the sign of the offset gives the response that `share` counted. Seeds 1, 6, 9 and 13 have positive offsets and power up to Q = 1, and the other 16 power up to Q = 0, including seed 2 at −0.080 mV. benches/dff_slice.sp, run on the same CDL with seeds 1 to 200 through tests/benchrun.py, gives the same response for every seed. With a sigma of 12 mV from 20 seeds (about ±16% at one standard error) the prediction is good to a few hundredths.

On the CDL of jetsam_pufdff_1 the systematic offset is −2.107 mV at 10 ns and −1.377 mV at 1 us, 25 C, the same before and after `--cell` was added to the driver.

### The baseline jetsam_dff_1, extracted (offset_dff_corner_*.txt, offset_redraw_corner_*.txt, offset_dff_10ns_seeds.txt, share_dff_10ns.txt, offset_dff_ramps.txt, share_dff_1us_hot.txt)

jetsam_dff_1's first drawing and jetsam_pufdff_1's slave redraw, extracted, 10 ns ramp, D low. `offset --process` sets the kit's MOS corner of every run; the three corners are those of the specification.

| corner | jetsam_dff_1 offset | jetsam_pufdff_1 offset |
|---|---|---|
| tt, 1.20 V, 25 C | −16.955 mV | −0.143 mV |
| ss, 1.08 V, 125 C | −16.615 mV | −0.146 mV |
| ff, 1.32 V, −40 C | −15.744 mV | −0.400 mV |

Random spread of jetsam_dff_1 (tt, 1.20 V, 25 C, seeds 1 to 20): mean −17.082 mV, sigma 15.214 mV. The predicted share Φ(−16.955 / 15.214) is 0.133. `share` counts 28 of 200 (0.140, 95% Wilson interval 0.099 to 0.195, none unsettled, longest settle time 0.124 ns), and the sign-off row dff_slice_powerup, on benches/dff_slice.sp, 0.14 over the same seeds. The prediction lies inside the interval. The systematic offset is 1.1 times the random spread; on the CDL it was 0.54 times (−6.553 against 12.169 mV), so the wiring adds most of the lean.

Offset against the ramp, mV:

| ramp | 25 C | 125 C |
|---|---|---|
| 10 ns | −16.955 | −13.185 |
| 1 us | −9.717 | −5.225 |
| 100 us | −3.732 | −18.588 |

At 1 us and 125 C `share` counts 71 of 200 (0.355, 0.292 to 0.423). The spread was measured at 10 ns and 25 C only, so no share is predicted for the slow ramp.

### S/T balance (balance_before.txt, balance_after.txt, balance_n1_before.txt, balance_n1_after.txt)

The tables of doc/puf_study.rst and of the cell note's Power-up section.

### Not run

The offsets were not run at other supplies or temperatures, or with the load on Q_N; on the slave redraw and the bleeders' drawing they were run at the seven ramps, 25 C and 125 C, with D low and D ramping, and the shares at the four slow-ramp conditions only (slave redraw; the bleeders' drawing has the sign-off rows' shares only). The shares with PUF_B from jetsam_spinedrv_4 were run with D low only, at the seven ramps and three corners of spine_shares.txt with CLK on an ideal source and at 10 ns, 1 us and 100 us with CLK from sg13g2_and2_1 (spine_and2_shares.txt), and not with D high or the load on Q_N; with the and gate they were not run at 1 ns, 10 us, 1 ms or 10 ms, or with another clock driver such as the clock tree of the routed block. The shares were not run at other supplies or at a 10 ns ramp with this driver (the sign-off bench covers those), and not with the load on Q_N (see doc/puf_study.rst, Output load). The intermediate drawings were not run with D ramping or with mismatch. The fix candidates are netlist edits of the m2before and m2after drawings: DCLKB and DCLKI carry no wiring, the MB wire to G1d's far side is not in them, and the dummy inverters are copies of the clock inverters, not the devices a drawing would use. The candidate was not run with mismatch at 10 ns, at 25 C or at ramps other than 1 us and 100 us, and no candidate was run at other supplies, in PUF mode or for flip-flop timing.

jetsam_dff_1's random spread was run at 10 ns, 1.20 V and 25 C only, on the CDL and on the extracted drawing; its shares and offsets with D rising were not run. The random spread (`--seeds`) was not run on jetsam_pufdff_1.

## Checks of the driver

tests/test_powerup.py checks every named variant and edit on a small hand-written netlist (tests/cases/powerup_cell.spice), which must give the expected capacitors and gates; unknown names and garbled or empty edits must fail before any run. The plant must find exactly I3's two devices and fail on copies without them or with a third finger. The share statistics are checked on the Wilson interval of known counts and on made-up samples, where an unsettled sample is reported and not counted. The inverter edit must add copies of both devices of the clock inverters on the new nets, and fail on an output net that exists, on a net that no inverter drives and on garbled fields; `share --variant` must run the edited netlist and fail before any run on a garbled variant. The longest step is checked at 10 ns, at and just past 50 ns and at the longest ramp (10 ms, with 10.01 ms refused), `--max-step` at and just past the scaled step and garbled, and a deck without TMAX must fail. powerup.sp is run on a stand-in cell whose S and T part at set times, just either side of the 0.9 VDD level and of the read time, for a 10 ns and a 100 us ramp. The offset of powerup_trim.sp on the CDL with the planted source (−1.807 mV at a 10 ns ramp) must agree with a plain bisection of the same source with powerup.sp (−1.804 mV), within 25% or 0.05 mV.

For jetsam_dff_1 the plant must find I3's two devices in a hand-written netlist (tests/cases/powerup_dff_cell.spice, one of them with drain and source swapped, beside the output stage and G1 on s) and in the CDL, and fail without the PMOS, with a third finger and on the other cell's netlist. An unknown cell (`nokit_dff`), a netlist of the other cell and a .subckt card with a missing, extra or repeated port must fail before any run. The decks must instantiate jetsam_dff_1 without puf_b, and `share --cell jetsam_dff_1` must run on the CDL. `--seeds` must take a range of two seeds or more and refuse one seed, a reversed or garbled range and seed 0. The spread is checked on known offsets in both orders and must fail with fewer than two seeds or a seed without a flip. The predicted share is checked for both signs of the offset against Φ, and must fail for a sigma of zero or below or a value that is not finite. `offset --seeds` on the CDL must print a summary that agrees with its own seed rows, and on a stand-in whose I3 cannot flip it must fail. The trim's offset of seed 1 of jetsam_dff_1 with mismatch (+7.705 mV) must agree with a plain bisection of fresh powerup.sp runs of the same seed, within 5% or 0.05 mV, which shows that the sample keeps its mismatch through the search.

## Commands

From the repository root. The first runs, with the 50 ps step, took 35 s for the 10 ns share, 5 min for the offsets and 11 to 14 min for each 1 us share on four workers. With the scaled step the offsets against the ramp take about 1 min, the candidates 5 min, and each share at 1 us or 100 us 1 to 1.5 min on four workers. The loop of spine_shares.txt took 16 min 39 s and 7,395 core-seconds on eight. The run of spine_and2_shares.txt took 664 s and 4,907 core-seconds on eight.

```
python3 study/powerup/powerup.py balance --netlist build/study/jetsam_pufdff_1.before.spice > study/powerup/results/balance_before.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.before.spice --variant extracted no_wiring slave_no_wiring clock_to_rails g3_on_clocks outputs_no_wiring drop:n1t-clkb --ramp 10n 1u --vdd 1.2 --temp 25 --jobs 4 > study/powerup/results/offset_before.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.before.spice --samples 200 --ramp 10n --vdd 1.2 --temp 25 --jobs 4 > study/powerup/results/share_before_10ns.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.before.spice --samples 200 --ramp 1u --vdd 1.2 --temp 25 --jobs 4 > study/powerup/results/share_before_1us.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.before.spice --samples 200 --ramp 1u --vdd 1.2 --temp 125 --jobs 4 > study/powerup/results/share_before_1us_125C.txt
python3 study/powerup/powerup.py balance --netlist build/study/jetsam_pufdff_1.m2before.spice > study/powerup/results/balance_m2before.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.m2before.spice --variant extracted --ramp 10n 100n 1u 10u 100u --vdd 1.2 --temp 25 125 --jobs 4 > study/powerup/results/offset_ramps_m2before.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.m2before.spice --variant g1d_on_mb+dummy_clocks+add:t-mb-0.024 --samples 200 --ramp 1u --vdd 1.2 --temp 125 --jobs 4 > study/powerup/results/share_m2before_candidate_1us_125C.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.m2after.spice --variant extracted --ramp 10n 100n 1u 10u 100u 1m 10m --vdd 1.2 --temp 25 125 --jobs 8 > study/powerup/results/offset_ramps_m2after.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.m2after.spice --samples 200 --ramp 100u --vdd 1.2 --temp 125 --jobs 8 > study/powerup/results/share_m2after_100us_125C.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.m2after.spice --samples 200 --ramp 10m --vdd 1.2 --temp 25 --jobs 2 > study/powerup/results/share_m2after_10ms_25C.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.m2after.spice --variant extracted --ramp 10m --vdd 1.2 --temp 25 125 --jobs 2 > study/powerup/results/offset_10ms_m2after_read.txt
python3 study/powerup/powerup.py balance --netlist build/study/jetsam_pufdff_1.redraw.spice > study/powerup/results/balance_redraw.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.redraw.spice --variant extracted --ramp 10n 100n 1u 10u 100u 1m 10m --vdd 1.2 --temp 25 125 --jobs 4 > study/powerup/results/offset_ramps_redraw.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.redraw.spice --variant extracted --ramp 10n 100n 1u 10u 100u 1m 10m --vdd 1.2 --temp 25 125 --d-high 1 --jobs 4 > study/powerup/results/offset_ramps_redraw_dhigh.txt
python3 study/powerup/powerup.py share --netlist build/study/jetsam_pufdff_1.redraw.spice --samples 200 --ramp 100u --vdd 1.2 --temp 125 --d-high 0 --jobs 3 > study/powerup/results/share_redraw_100us_125C.txt
cp build/extracted/jetsam_pufdff_1.spice build/study/jetsam_pufdff_1.bleeders.spice
python3 study/powerup/powerup.py balance --netlist build/study/jetsam_pufdff_1.bleeders.spice > study/powerup/results/balance_bleeders.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.bleeders.spice --variant extracted --ramp 10n 100n 1u 10u 100u 1m 10m --vdd 1.2 --temp 25 125 --jobs 2 > study/powerup/results/offset_ramps_bleeders.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.bleeders.spice --variant extracted --ramp 10n 100n 1u 10u 100u 1m 10m --vdd 1.2 --temp 25 125 --d-high 1 --jobs 2 > study/powerup/results/offset_ramps_bleeders_dhigh.txt
{ echo "# signoff sim signoff/jetsam.toml puf_spine -j 8 --corner CORNER --samples 200 --at ramp=RAMP, benches/puf_spine.sp on the extracted cells"
  for ramp in 1n 10n 1u 10u 100u 1m 10m; do
    for corner in typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C; do
      signoff sim signoff/jetsam.toml puf_spine -j 8 --corner $corner --samples 200 --at ramp=$ramp --out build/study/puf_spine/$corner-$ramp | grep '^row '
    done
  done; } > study/powerup/results/spine_shares.txt
signoff sim signoff/jetsam.toml puf_spine -j 8 --samples 200 --at ramp=10n,1u,100u --out build/study/puf_spine_and2
{ echo "# signoff sim signoff/jetsam.toml puf_spine -j 8 --samples 200 --at ramp=10n,1u,100u (commit 05e8a72), benches/puf_spine.sp with CLK from sg13g2_and2_1, on the extracted cells; the spec/values.csv it left, rows of puf_spine_powerup_100us"
  grep '^row\|^puf_spine_powerup_100us' build/study/puf_spine_and2/spec/values.csv; } > study/powerup/results/spine_and2_shares.txt
python3 study/powerup/powerup.py offset --cell jetsam_dff_1 --netlist cells/jetsam_dff_1/jetsam_dff_1.cdl --ramp 10n --vdd 1.2 --temp 25 --seeds 1-20 --jobs 3 > study/powerup/results/offset_dff_schematic_10ns_seeds.txt
python3 study/powerup/powerup.py share --cell jetsam_dff_1 --netlist cells/jetsam_dff_1/jetsam_dff_1.cdl --samples 200 --ramp 10n --vdd 1.2 --temp 25 --jobs 3 > study/powerup/results/share_dff_schematic_10ns.txt
cp build/extracted/jetsam_dff_1.spice build/study/jetsam_dff_1.extracted.spice
python3 study/powerup/powerup.py offset --cell jetsam_dff_1 --netlist build/study/jetsam_dff_1.extracted.spice --process tt --vdd 1.2 --temp 25 --ramp 10n --jobs 2 > study/powerup/results/offset_dff_corner_tt.txt
python3 study/powerup/powerup.py offset --cell jetsam_dff_1 --netlist build/study/jetsam_dff_1.extracted.spice --process ss --vdd 1.08 --temp 125 --ramp 10n --jobs 2 > study/powerup/results/offset_dff_corner_ss.txt
python3 study/powerup/powerup.py offset --cell jetsam_dff_1 --netlist build/study/jetsam_dff_1.extracted.spice --process ff --vdd 1.32 --temp -40 --ramp 10n --jobs 2 > study/powerup/results/offset_dff_corner_ff.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.redraw.spice --process tt --vdd 1.2 --temp 25 --ramp 10n --jobs 2 > study/powerup/results/offset_redraw_corner_tt.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.redraw.spice --process ss --vdd 1.08 --temp 125 --ramp 10n --jobs 2 > study/powerup/results/offset_redraw_corner_ss.txt
python3 study/powerup/powerup.py offset --netlist build/study/jetsam_pufdff_1.redraw.spice --process ff --vdd 1.32 --temp -40 --ramp 10n --jobs 2 > study/powerup/results/offset_redraw_corner_ff.txt
python3 study/powerup/powerup.py offset --cell jetsam_dff_1 --netlist build/study/jetsam_dff_1.extracted.spice --ramp 10n --seeds 1-20 --jobs 3 > study/powerup/results/offset_dff_10ns_seeds.txt
python3 study/powerup/powerup.py share --cell jetsam_dff_1 --netlist build/study/jetsam_dff_1.extracted.spice --samples 200 --ramp 10n --jobs 3 > study/powerup/results/share_dff_10ns.txt
python3 study/powerup/powerup.py share --cell jetsam_dff_1 --netlist build/study/jetsam_dff_1.extracted.spice --samples 200 --ramp 1u --temp 125 --jobs 3 > study/powerup/results/share_dff_1us_hot.txt
python3 study/powerup/powerup.py offset --cell jetsam_dff_1 --netlist build/study/jetsam_dff_1.extracted.spice --ramp 10n 1u 100u --temp 25 125 --jobs 3 > study/powerup/results/offset_dff_ramps.txt
```

The files of the other runs in the tables above begin with their command lines too.
