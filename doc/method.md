# Method notes

Opvar takes the delay of a cell in place from a reconfigurable ring, and its nominal timing tables from straight-ramp benches of the same prepared netlist. Both run the kit's R-flavour SPICE netlist with its parasitics and the kit's BSIM-CMG models (TT) in ngspice 45. So far it covers the reference ring (INVx1), DHLx1, DLLx2, ICGx1 and ICGx3 in the ring at 0.50 V, at sigma 0, with 100 samples of every ring and of the DHLx1 switch shard at 1.8 nm and ten samples of every other shard, both flip-flops and both latches in a clock-to-Q bench at 0.50 V (sigma 0 and 100 samples at 1.8 nm), sigma benches of all eight delay arcs at 1.8 nm, and the full nominal models of both latches, both clock gates and both flip-flops at 0.70 V and 0.50 V. Every figure below names the run that made it. The runs are listed in the manifests under `results/`.

## Operating points

| Corner | VDD | Temperature | Slew index (ps) | Load index (fF) | Use |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.70 V | 25 C | 5 to 320 | 0.72 to 46.08 | nominal models, compared with the kit's shipped tables |
| tt_0p50v_25c | 0.50 V | 25 C | 10 to 640 | 0.72 to 46.08 | rings and nominal models |

## Kit preparation

`opvar kit` looks up every cell of the specification in the SPICE netlist, the schematic netlist and the shipped Liberty of its own family (SEQ, or INVBUF for INVx1). A missing name is listed with the file it is missing from, and the command exits non-zero. Port order is read from the `.subckt` line of the SPICE netlist only, because the schematic netlist orders the ports differently (DHLx1 is VSS VDD CLK D Q in one and CLK D Q VDD VSS in the other).

The cell and its parasitic subcircuits are copied into `build/kit/`. Device lines become `N` instances because OSDI devices need that prefix, W is dropped because BSIM-CMG takes NFIN, and each L becomes the subcircuit parameter `l<i>` (netlist order) with the drawn length as its default. `tests/test_kit.py` shows that INVx1 and DHLx1 prepared this way give the same delays as the cells prepared without the parameters.

The extraction writes some nets as 10 uOhm resistors, which stamp 1e5 S into the matrix. With them, the first delay transient of SDFHx1 at 0.50 V stopped on "timestep too small" 96 ps in. The flip-flops are therefore prepared with every resistance below 10 mOhm raised to 10 mOhm (three resistors in DFFHQNx2, four in SDFHx1), which is below the smallest drawn resistance of the cell (31 mOhm). On three points of the SDFHx1 CLK to QN fall table at 0.50 V the raised netlist and a run of the original one at a 100 pA current tolerance agreed within 0.01 ps in delay and 0.03 ps in slew. The latches and clock gates keep the shorts in their prepared netlists, because their records were made with them.

## The ring

The ring has 11 elements and selects five at a time. Element k holds the cell under test with its held pins tied (DHLx1 CLK at VDD, DLLx2 CLK at VSS, ICGx1 and ICGx3 ENA at VDD and SE at VSS), followed by INVx1, so every element inverts. In the reference ring the element is INVx1 alone.

| Node or device | Connection |
|---|---|
| `in_k`, `q_k`, `out_k` | DUT input, DUT output, inverter output |
| S_k | transmission gate from out_k to in_(k+1), NFIN 2, L 20 nm |
| SW_k | transmission gate from out_(k+4) to in_k |
| start switch | ideal switch from in_k to VSS, 100 ohm on, 1 Tohm off |

Setting s closes S_s to S_(s+3) and SW_s. The switches that are off stay attached, so every input and output carries two switches in every setting. Elements outside the selected ring keep their start switch closed, so they stay static.

Each setting starts from a held state. All inputs are held low up to t1 = 2 d, then only the ring's first input up to t2 = t1 + 6 d, and one edge circulates after that (d is the nominal element delay of the specification: 26.5 ps for REF, 76.5 ps for DHLx1, 83.7 ps for DLLx2, 88.5 ps for ICGx1 and 97.6 ps for ICGx3 at 0.50 V, each the sigma-0 period over 2N). The transient uses `uic` and KLU, saves only the element nodes, destroys each plot after its measurements and writes no raw file. All 11 settings of a sample run in one ngspice session with one thread.

Windows are counted in rising crossings of the first ring input after t2. The lap that starts on the released input is not a propagated edge and ran 0.05 to 0.1 % short, which failed the settling check on good rings, so that lap is dropped (`launch_periods`). The next lap is the skipped period and the one after it the measured period.

### Stop time

The last crossing a setting needs falls about 3.3 expected periods after t2, because the high time of an input that falls first in the measured lap ends a few element delays into the next lap (886 ps after t2 on the sigma-0 REF ring, against 795 ps for three periods). The stop is t2 plus 1.25 times the three expected laps (`stop_margin`), which leaves room for a ring about 13 % slower than d predicts. On the first 3.6 nm REF shard the slowest setting ran 9 % slow, and 1.15 times the laps cut off the measured lap of four of ten REF samples at 3.6 nm.

A setting whose measurements do not all find their crossings before the stop is simulated again, alone, in a second ngspice session that stops at twice the three laps (`long_stop_margin`). The row counts these settings in `long_stop_settings`, and the per-setting record keeps the stop it ran to. If the launch lap is still missing at the long stop, the edge never came round and the sample is the circuit outcome no oscillation. If the launch lap is there but later crossings are not, the ring is slow, and the sample stops the shard with both stops named. A slow ring must be measured, because the slow tail is what the sigma describes, so the long stop is raised rather than the sample left out.

Each setting is checked twice. The sum of the direct element delays, rise plus fall, must equal the period within 1 %, which rejects a harmonic mode. The skipped and measured periods must agree within 0.1 %, which rejects a ring that has not settled. A ring that does not oscillate or fails either check is a circuit outcome. It is counted and left out of every statistic. An ngspice error, an unparsed line or a missing measurement that the deck must always give is a tool failure and stops the shard.

The maximum time step is d / 20 (4 ps for DHLx1, 1.3 ps for REF). At the corner's 4 ps step the REF settling error was 0.13 %.

### Clock gates

A clock gate's enable latch is transparent while CLK is low and has no reset, and `uic` leaves it undefined. Phase 1 holds every CLK input low for t1 = 2 d (177 ps for ICGx1), so every enable latch loads ENA before the ring is released. We ran setting 0 of the ICGx1 sigma-0 sample with every input released at time zero instead of t1, to the long stop. No edge came round: the launch lap and every later crossing failed, which the sample reports as the circuit outcome no oscillation, never as a delay. With phase 1 the same setting runs one edge, with a period of 884.98 ps against 2N d = 885 ps. `tests/cases/ring/make_cases.py` records both outputs, and `tests/test_ring.py` checks both verdicts.

A GCLK crossing (in_e to q_e of an element) that is missing from the output, or that fails in both passes while the ring inputs complete their laps, is a tool failure. It stops the shard, and no row is written for the sample. `tests/test_ring.py` plants both cases on a recorded ICGx1 sigma-0 sample with every setting (`icgx1_tt_0p50v_25c_s0_sample0.out`, from the same script), whose DUT delays reproduce the committed sigma-0 record within 0.01 ps.

The DUT figures of a clock gate come from the in_e to q_e crossings (CLK to GCLK of the cell in place). The paired difference of derived delays against the reference ring, with the same inverter and switch draws, stands beside them in the ring report and is not used. At sigma 0 it overstates the ICGx1 delay by 7.5 ps on a rising input (62.62 against 55.12 ps) and by 13.2 ps on a falling one (61.35 against 48.15 ps). The CLK pin of ICGx1 loads the previous inverter with 2.1 fF against about 0.6 fF for INVx1, which slows that inverter in the DUT ring and not in the reference ring. For DHLx1, whose D pin is lighter, the difference goes the other way (-5.0 and -2.3 ps). In the ring ICGx3 is the slower gate on both edges (65.90 and 58.04 ps against 55.12 and 48.15 ps). Its CLK pin is the same as that of ICGx1 (2.11 fF), but its larger output stage adds intrinsic delay at the light load of a ring element. The nominal tables show the same at 0.70 V: at 0.72 fF and 5 ps the GCLK rise takes 14.44 ps against 13.24 ps, while at 46.08 fF ICGx3 is 2.5 times faster (78.2 against 197.4 ps).

### Solve

With r_e and f_e the delays of element e for a rising and a falling input, each setting gives its period, the sum of r + f over its five elements, and a high time at each of its five inputs, r + f + r + f + r from that input on. The 11 periods and 55 high times give 66 equations in 22 unknowns, solved by least squares. The rank must be 22 in every solve, and the RMS and largest residual are recorded per sample. The period-only solve of section 2.2 of "Investigation of Single Cell Delay and Delay Mismatch in Ring Oscillator Based Test Structure" is recorded beside it.

In setting s the last element drives the first input through SW_s instead of its own S switch, while the solve gives each element one delay. Both switches leaving out_k (S_k and SW_(k-4)) therefore take the length draws of S_k. On ten samples at 3.6 nm, independent draws gave a worst error of +3.95 ps on REF and +3.15 ps on DHLx1, and shared draws +2.15 and +1.49 ps (REF `s3p6-swindep` and DHLx1 `s3p6-all-swindep`, runs ring-20261220T182135-12173 and ring-20261220T182634-12962, and REF `s3p6` and DHLx1 `s3p6-all`, runs ring-20261220T181936-11938 and ring-20261220T175542-9689). Every device of the DHLx1 ring varied in these shards.

### Gates

| Gate | Limit | Records |
|---|---|---|
| derived against the mean direct delay of the element over its five settings, worst over samples, elements and edges | 5 % or 2 ps, whichever is larger | every reported shard |
| sigma of the derived delays against sigma of the direct delays, per edge, pooled over elements and samples | 10 % or 0.2 ps, whichever is larger | every reported shard at 1.8 and 3.6 nm |
| uniformity at sigma 0, every derived delay against the ring median | 0.5 % or 0.3 ps, whichever is larger | sigma 0 of every ring type |
| rank of every solve | 22 | every record |
| step halving, worst change of a derived delay | 0.2 ps | the `step0p5` shards |

A shard that misses is left out of every reported statistic and product and stands on `signoff/pending` as `ring:SHARD` with its measured error. Such a shard is judged apart: the build fails when it passes again (the row must go), when the ring report still heads a section with it, or when a library of its corner and sigma level carries its cell.

The sigma gate is pooled as the cell statistics are. With ten samples a per-element sigma has a standard error of about 22 %, so the per-element ratios (0.98 to 1.45 at 1.8 nm) are reported and not gated.

`opvar ring uniformity --rerun` resimulates the sigma-0 ring and names each element outside the uniformity limit as `element K`. The planted fault `tests/faults/element4_length.patch` doubles one data-path length in element 4 and is caught by it.

## The 1.8 and 3.6 nm levels

Every ring type has ten samples at 1.8 nm and at 3.6 nm on the trimmed deck, and the table gives the figures of those ten. The 100-sample shards are in the next section. The DUT rings vary their DUTs alone, and the reference ring its inverters and switches. The `all` shards are the cell-ring records taken before the frame was fixed, on the same draws, and `switches` is the switch-only shard of the off-switch comparison. The first-position column is defined in the next section.

| Shard | Worst derived - direct (ps, limit) | Pooled sigma rise, derived / direct (ps) | Pooled sigma fall, derived / direct (ps) | First-position RMS rise / fall (ps) | Gate | Run |
|---|---|---|---|---|---|---|
| REF, 1.8 nm | +1.09 (2.00) | 0.808 / 0.648 | 1.179 / 0.868 | 0.590 / 0.360 | miss | ring-20261220T181936-11935, recorded again as samples 0 to 9 of ring-20261221T083456-18513 |
| REF, 3.6 nm | +2.15 (2.00) | 1.625 / 1.306 | 2.366 / 1.747 | 1.175 / 0.714 | miss | ring-20261220T181936-11938 |
| DHLx1, 1.8 nm | -0.24 (4.00) | 1.553 / 1.537 | 2.018 / 1.999 | 0.083 / 0.068 | pass | ring-20261221T051648-8246 |
| DHLx1, 3.6 nm | +0.44 (4.24) | 3.124 / 3.083 | 4.047 / 4.006 | 0.097 / 0.104 | pass | ring-20261221T051648-8254 |
| DLLx2, 1.8 nm | +0.26 (3.91) | 1.572 / 1.541 | 2.064 / 2.029 | 0.085 / 0.060 | pass | ring-20261221T051648-8247 |
| DLLx2, 3.6 nm | -0.42 (3.69) | 3.184 / 3.130 | 4.130 / 4.071 | 0.090 / 0.091 | pass | ring-20261221T051648-8252 |
| ICGx1, 1.8 nm | +0.28 (4.45) | 1.608 / 1.601 | 1.270 / 1.262 | 0.039 / 0.052 | pass | ring-20261221T051009-7006 |
| ICGx1, 3.6 nm | +0.55 (4.51) | 3.256 / 3.242 | 2.514 / 2.502 | 0.074 / 0.103 | pass | ring-20261221T051009-7014 |
| ICGx3, 1.8 nm | +0.31 (4.90) | 1.179 / 1.148 | 1.399 / 1.373 | 0.042 / 0.046 | pass | ring-20261221T051009-7005 |
| ICGx3, 3.6 nm | +0.62 (5.02) | 2.443 / 2.381 | 2.877 / 2.836 | 0.079 / 0.092 | pass | ring-20261221T051009-7009 |
| DHLx1, 1.8 nm all | +0.80 (3.67) | 1.670 / 1.621 | 2.283 / 2.145 | 0.542 / 0.297 | pass | ring-20261220T143700-11336 |
| DHLx1, 3.6 nm all | +1.49 (3.70) | 3.328 / 3.253 | 4.544 / 4.299 | 1.055 / 0.594 | pass | ring-20261220T175542-9689 |
| DLLx2, 1.8 nm all | +0.80 (3.81) | 1.666 / 1.602 | 2.372 / 2.223 | 0.553 / 0.313 | pass | ring-20261220T192703-21182 |
| ICGx1, 1.8 nm all | -2.61 (4.40) | 2.065 / 1.969 | 2.423 / 1.896 | 1.509 / 1.032 | miss | ring-20261220T230240-19284 |
| ICGx3, 1.8 nm all | -3.07 (4.91) | 1.996 / 1.856 | 2.619 / 1.963 | 1.835 / 1.212 | miss | ring-20261220T230240-19285 |
| DHLx1, 1.8 nm switches | -0.70 (4.04) | 0.365 / 0.306 | 0.483 / 0.281 | 0.445 / 0.260 | miss | ring-20261221T051648-8253 |
| REF, 3.6 nm swindep | +3.95 (2.00) | 2.225 / 1.290 | 2.655 / 1.731 | 1.102 / 0.719 | miss | ring-20261220T182135-12173 |
| DHLx1, 3.6 nm all swindep | +3.15 (3.74) | 3.526 / 3.245 | 4.619 / 4.270 | 0.992 / 0.602 | pass | ring-20261220T182634-12962 |

Every DUT-only shard passes both gates at both levels. The derived sigma is within 0.4 to 2.8 % of the direct one, and the first element of a setting changes its delay by 0.04 to 0.10 ps RMS against 0.30 to 1.84 ps with every device varied. The reference ring at both levels, both clock gates in the `all` frame, the switch shard and the independent-draw reference shard miss on ten samples. Each of them but the switch shard stands on `signoff/pending` under its shard name with its measured error (`ring:REF/tt_0p50v_25c/s1p8`, `ring:REF/tt_0p50v_25c/s3p6`, `ring:ICGx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-all`, `ring:ICGx3_ASAP7_75t_R/tt_0p50v_25c/s1p8-all` and `ring:REF/tt_0p50v_25c/s3p6-swindep`). The switch shard passes at 100 samples, as the next section shows. None of them feeds a product. Their common cause is the first-position change of the next section, which only a solve that follows it would clear.

Every sigma-0 ring meets the uniformity limit. The step-halving runs moved no derived delay by more than 0.171 ps (DHLx1, run ring-20261220T144125-12191), 0.194 ps (DLLx2, ring-20261220T192703-21181), 0.069 ps (ICGx1, ring-20261220T225021-17080) and 0.079 ps (ICGx3, -17082), with RMS changes of 0.144, 0.145, 0.062 and 0.063 ps, so their CI reruns are held to 0.432, 0.435, 0.186 and 0.189 ps. Samples 0 to 2 of the first four 3.6 nm shards on the trimmed deck gave every delay equal, to the 0.1 fs the records carry, to the three samples of each shard that the first slice recorded on the old deck.

### DUT alone with a fixed and a varied frame

The DUT alone (in_e to q_e, pooled over elements and samples) on the same DUT draws, with the frame at drawn lengths and with every device varied:

| Cell and level | Input edge | DUT only: mean / sigma (ps) | All devices: mean / sigma (ps) | Sigma change |
|---|---|---|---|---|
| DHLx1, 1.8 nm | rise | 50.20 / 1.260 | 50.23 / 1.327 | +5.3 % |
| DHLx1, 1.8 nm | fall | 56.76 / 1.753 | 56.74 / 1.756 | +0.2 % |
| DHLx1, 3.6 nm | rise | 50.02 / 2.532 | 50.11 / 2.666 | +5.3 % |
| DHLx1, 3.6 nm | fall | 56.53 / 3.518 | 56.49 / 3.525 | +0.2 % |
| DLLx2, 1.8 nm | rise | 56.28 / 1.364 | 56.31 / 1.424 | +4.4 % |
| DLLx2, 1.8 nm | fall | 65.75 / 1.860 | 65.73 / 1.874 | +0.7 % |
| ICGx1, 1.8 nm | rise | 55.15 / 1.366 | 55.22 / 1.681 | +23.1 % |
| ICGx1, 1.8 nm | fall | 48.38 / 1.134 | 48.31 / 1.290 | +13.7 % |
| ICGx3, 1.8 nm | rise | 65.92 / 1.107 | 66.01 / 1.649 | +49.0 % |
| ICGx3, 1.8 nm | fall | 57.93 / 1.312 | 57.85 / 1.517 | +15.6 % |

With the frame varied, the DUT's input slew follows the varied inverter that drives it, and the DUT sigma rises by 23 and 49 % on the rising input of ICGx1 and ICGx3, whose CLK pin loads that inverter with 2.1 fF. The latch D pins are lighter, and their sigma rises by 4 to 5 % on the rising input and under 1 % on the falling one. The means agree within 0.1 ps. A timing tool adds the driver's own sigma along the path, so the Liberty will take the DUT-only figures.

### Off-switch comparison

Section 2.2 of "Investigation of Single Cell Delay and Delay Mismatch in Ring Oscillator Based Test Structure" varies the switches alone. The DHLx1 switch shard does the same at 1.8 nm, with the DUTs and inverters at drawn lengths. It varies the conducting switches as well, which belong to the element, so it bounds the effect of the off switches from above. Its derived delays carry the first-position change (fall sigma +71.8 % over the direct one), so the comparison takes the direct element delays, which need no solve:

| Shard | Input edge | Sigma of direct delays (ps) | Largest departure from sigma 0 (ps) |
|---|---|---|---|
| DHLx1, 1.8 nm | rise | 1.537 | +4.720 (sample 6, element 5) |
| DHLx1, 1.8 nm | fall | 1.999 | -6.282 (sample 3, element 6) |
| DHLx1, 1.8 nm switches | rise | 0.306 | +0.969 (sample 1, element 1) |
| DHLx1, 1.8 nm switches | fall | 0.281 | +0.650 (sample 1, element 10) |

The switches alone give a fifth of the DUT's sigma on the rising input and a seventh on the falling one, and in quadrature they would add 2 % (rise) and 1 % (fall) to it. The comparison is reported and not gated.

### First position

In setting s the first element's input is driven through SW_s by the ring's last element, and in its other four settings through S by its own neighbour. With varied lengths the two drivers differ, so the element's delay changes in the one setting where it is first. We take this from the recorded crossings: for each sample, element and edge, the direct delay in the setting where the element is first less its mean over the other four.

| Shard | RMS rise (ps) | Worst rise (ps) | RMS fall (ps) | Worst fall (ps) |
|---|---|---|---|---|
| REF, 1.8 nm | 0.590 | +1.671 | 0.360 | -1.153 |
| REF, 3.6 nm | 1.175 | +3.374 | 0.714 | -2.341 |
| DHLx1, 1.8 nm all | 0.542 | +1.538 | 0.297 | -0.937 |
| DHLx1, 3.6 nm all | 1.055 | +2.902 | 0.594 | -1.817 |
| DLLx2, 1.8 nm all | 0.553 | +1.576 | 0.313 | -1.038 |
| ICGx1, 1.8 nm all | 1.509 | +3.829 | 1.032 | -3.255 |
| ICGx3, 1.8 nm all | 1.835 | +4.743 | 1.212 | -3.812 |

These are the shards whose first element is driven by a varied inverter or switch in the one setting where it is first. With the frame at drawn lengths the change falls to 0.04 to 0.10 ps RMS (table above), and what is left is the loading of the DUT's own varied input pin. The change is about the same in picoseconds for the REF and latch rings and doubles with sigma, so it weighs against the REF element sigma (0.65 to 1.75 ps) and hardly against DHLx1 (1.6 to 4.3 ps). A solve cannot remove it: with a rise and a fall term for the first element of each setting, the 66 x 44 system has rank 33. When each first-position delay is replaced by the element's mean over its other settings and the periods and high times are summed again from the direct delays, every REF and DHLx1 shard with shared switch draws passes the unchanged gate (REF at 3.6 nm: worst +0.55 ps, sigma 1.445 / 1.378 ps rise and 1.855 / 1.768 ps fall). The ring report gives this table for every shard. It is an analysis of the recorded crossings and is not gated.

In the `all` frame of the clock-gate rings the change is about three times as large. The driver of the first input is another element's inverter, and a CLK pin of 2.1 fF (ICGx1) makes the DUT's delay follow that inverter's drive much more than a latch's D pin does. With the change taken out in the same way, both clock-gate shards pass (ICGx1 fall 1.957 / 1.949 ps, ICGx3 fall 2.059 / 2.045 ps).

Switch size does not cure it. REF at 3.6 nm was run on the same ten samples with switch NFIN 1, 3, 4 and 6, each with d and the step set from its own sigma-0 ring, in a work copy at a stop margin of 2. The records were not committed, and the figures below were computed from them with the functions of `opvar.ring`.

| Switch NFIN | d at sigma 0 (ps) | Worst derived - direct (ps) | Sigma rise, derived / direct (ps) | Sigma fall, derived / direct (ps) | First-position RMS rise / fall (ps) | Run |
|---|---|---|---|---|---|---|
| 1 | 32.8 | -3.155 | 1.984 / 1.616 | 2.760 / 1.917 | 1.787 / 1.026 | ring-20261220T180629-11138 |
| 2 | 26.5 | +2.145 | 1.625 / 1.306 | 2.366 / 1.747 | 1.175 / 0.714 | ring-20261220T175508-9605 |
| 3 | 25.5 | +2.023 | 1.600 / 1.286 | 2.399 / 1.796 | 1.075 / 0.657 | ring-20261220T181428-11800 |
| 4 | 25.9 | +2.053 | 1.655 / 1.334 | 2.523 / 1.892 | 1.104 / 0.666 | ring-20261220T180820-11228 |
| 6 | 28.0 | +2.277 | 1.838 / 1.494 | 2.851 / 2.124 | 1.272 / 0.743 | ring-20261220T181036-11471 |

Every size misses both parts of the gate. When the first-position change in the committed REF crossings at 3.6 nm (run ring-20261220T181936-11938) is scaled down before the solve, the fall sigma passes at a fifth of the change (+0.182 ps against the 0.20 ps limit) and still misses at a quarter (+0.207 ps). No switch size moved the change by more than about 10 %.

## The 100-sample study at 1.8 nm

DHLx1, DLLx2 and REF, and the `switches` shard of DHLx1, hold 100 samples at 0.50 V and 1.8 nm. The DHLx1, DLLx2 and switch shards were resumed from their ten samples, so samples 10 to 99 come from a second run. The REF shard had been recorded under an older hash of the ring inputs (the specification had since gained the element delays of the other cells, which REF does not use), and `opvar study` refuses to resume such a record. It was recorded again in full, and its samples 0 to 9 equal the first record in every column but the CPU time and the run id.

| Shard | Worst derived - direct (ps, limit) | Pooled sigma rise, derived / direct (ps) | Pooled sigma fall, derived / direct (ps) | First-position RMS rise / fall (ps) | Gate | Runs |
|---|---|---|---|---|---|---|
| REF | -1.35 (2.00) | 0.852 / 0.711 | 1.190 / 0.904 | 0.568 / 0.363 | miss, fall +31.7 % | ring-20261221T083456-18513 |
| DHLx1 | -0.36 (3.89) | 1.555 / 1.530 | 1.973 / 1.944 | 0.079 / 0.070 | pass | ring-20261221T051648-8246, ring-20261221T083406-17196 |
| DLLx2 | -0.29 (3.74) | 1.481 / 1.456 | 2.140 / 2.116 | 0.078 / 0.063 | pass | ring-20261221T051648-8247, ring-20261221T091206-21679 |
| DHLx1 switches | -0.83 (4.04) | 0.345 / 0.293 | 0.455 / 0.277 | 0.399 / 0.243 | pass | ring-20261221T051648-8253, ring-20261221T092924-21951 |

No sample of the four shards was a circuit outcome. Both latch shards pass with the derived sigma 1.1 to 1.7 % above the direct one, and their first-position change stays at 0.06 to 0.08 ps RMS. REF still misses the fall sigma, and its pending row now carries the 100-sample figures. The switch shard passes, but only on the 0.2 ps floor of the sigma gate: its derived fall sigma is 64 % above the direct one, 0.178 ps in absolute terms. On ten samples it missed the same floor by 0.002 ps. Its row is off the pending list, because the build fails on a listed shard that passes, and its derived delays still feed nothing.

The clock-gate shards, ICGx1 and ICGx3 at 1.8 nm, followed with 100 samples each. Their ten-sample records had the ring-input hash of the specification before the flip-flops were added, so they were recorded again from sample 0 rather than resumed. Samples 0 to 9 of the new records equal the old ones in every column but the CPU time and the run id.

| Shard | Worst derived - direct (ps, limit) | Pooled sigma rise, derived / direct (ps) | Pooled sigma fall, derived / direct (ps) | First-position RMS rise / fall (ps) | Gate | Run |
|---|---|---|---|---|---|---|
| ICGx1 | +0.45 (4.36) | 1.513 / 1.496 | 1.324 / 1.313 | 0.038 / 0.056 | pass | ring-20261221T204100-6490 |
| ICGx3 | -0.38 (4.84) | 1.174 / 1.140 | 1.432 / 1.411 | 0.042 / 0.054 | pass | ring-20261221T204100-6489 |

No clock-gate sample was a circuit outcome. The derived sigma stands 0.8 to 3.0 % above the direct one, as in the latch shards, and the first-position change is smaller than in any other cell ring.

### Cell statistics

`opvar report` writes `reports/tt_0p50v_25c/cells.md` with the mean, the sigma (ddof 1) with its 95 % interval and the CV of every cell ring at both levels, for the element as derived and for the DUT alone, pooled over the 11 elements and the valid samples. Beside each figure stand the number of samples and pooled values and the circuit outcomes, with the samples left out. The interval comes from the chi-square distribution of (n - 1) s^2 / sigma^2, which treats the pooled values as independent normal draws. In the DUT-only frame each element's DUT draws are its own and the frame is fixed, so the values of one sample do not share a varied device. A pooled sigma from 1,100 values then has a 95 % interval of about +-4 %. A shard on the pending list is left out with its name. The same page has a histogram per cell of the derived-minus-direct error and of the DUT delay at both levels.

The flip-flops stand in the same tables with the CLK to QN delay of their bench, one value per sample, and rise and fall there name the QN edge. A further table sets the CV of both edges of every cell side by side with their ratio, so that an edge whose sigma over mean stands out can be seen. The flip-flop pages show the CLK to QN delay and the QN slew of every sample.

The 100-sample figures at 1.8 nm (runs as above and, for the flip-flops, under "Flip-flop bench"):

| Cell | Arc | Edge | Element, derived: mean / sigma, 95 % interval (ps) / CV | DUT alone or bench: mean / sigma, 95 % interval (ps) / CV |
|---|---|---|---|---|
| DHLx1 | D to Q | rise | 71.98 / 1.555 (1.493 to 1.623) / 2.16 % | 50.31 / 1.251 (1.201 to 1.305) / 2.49 % |
| DHLx1 | D to Q | fall | 80.94 / 1.973 (1.894 to 2.060) / 2.44 % | 56.87 / 1.732 (1.662 to 1.808) / 3.05 % |
| DLLx2 | D to Q | rise | 77.08 / 1.481 (1.421 to 1.545) / 1.92 % | 56.29 / 1.292 (1.241 to 1.349) / 2.30 % |
| DLLx2 | D to Q | fall | 90.22 / 2.140 (2.054 to 2.234) / 2.37 % | 65.93 / 1.930 (1.852 to 2.014) / 2.93 % |
| ICGx1 | CLK to GCLK | rise | 89.29 / 1.513 (1.453 to 1.579) / 1.70 % | 55.11 / 1.287 (1.236 to 1.344) / 2.34 % |
| ICGx1 | CLK to GCLK | fall | 87.64 / 1.324 (1.271 to 1.381) / 1.51 % | 48.10 / 1.204 (1.156 to 1.257) / 2.50 % |
| ICGx3 | CLK to GCLK | rise | 98.17 / 1.174 (1.127 to 1.225) / 1.20 % | 65.82 / 1.105 (1.061 to 1.153) / 1.68 % |
| ICGx3 | CLK to GCLK | fall | 96.79 / 1.432 (1.374 to 1.494) / 1.48 % | 57.94 / 1.343 (1.289 to 1.401) / 2.32 % |
| DFFHQNx2 | CLK to QN | QN rise | | 128.32 / 2.535 (2.226 to 2.945) / 1.98 % |
| DFFHQNx2 | CLK to QN | QN fall | | 144.62 / 3.507 (3.079 to 4.074) / 2.43 % |
| SDFHx1 | CLK to QN | QN rise | | 126.92 / 3.190 (2.801 to 3.706) / 2.51 % |
| SDFHx1 | CLK to QN | QN fall | | 130.16 / 3.825 (3.358 to 4.443) / 2.94 % |

Each of them is 1,100 values from 100 samples with no outcome. The ten-sample figures lie inside these intervals (DHLx1 DUT alone 1.260 and 1.753 ps, DLLx2 1.364 and 1.860 ps), except the DLLx2 DUT rise, 1.364 against 1.241 to 1.349 ps. Its own ten-sample interval (1.205 to 1.573 ps) holds the 100-sample figure. The falling input has the larger sigma and CV in both latches, and DLLx2, with twice the output drive, has the lower CV on both edges. The reference ring's figures (INVx1 with its output switch) are not given, because its shard misses the sigma gate.

Of the ten-sample clock-gate figures (DUT alone, ICGx1 1.366 and 1.134 ps, ICGx3 1.107 and 1.312 ps), both ICGx1 edges lie outside the 100-sample intervals, one above and one below. At 100 samples the two GCLK edges of ICGx1 are close: sigma 1.287 against 1.204 ps (0.083 ps apart) and CV 2.34 against 2.50 %. ICGx3's falling GCLK stands out, with a CV 1.38 times that of its rising edge, the largest ratio of the six cells. In every other cell the falling edge (the falling output for the latches and clock gates, QN falling for the flip-flops) carries 1.07 to 1.27 times the CV of the rising one. A sigma library that exchanged the two ICGx1 edges would therefore differ from the ring by less than 0.1 ps, so the ring cannot be the check that catches such an exchange for ICGx1.

### Off-switch comparison at 100 samples

From the direct element delays, on the same 100 samples (section "Off-switch comparison" of `reports/tt_0p50v_25c/ring.md`):

| Shard | Input edge | Sigma of direct delays, 95 % interval (ps) | Largest departure from sigma 0 (ps) |
|---|---|---|---|
| DHLx1, DUT only | rise | 1.530 (1.469 to 1.597) | +4.877 (sample 69, element 8) |
| DHLx1, DUT only | fall | 1.944 (1.866 to 2.029) | +7.237 (sample 69, element 1) |
| DHLx1, switches | rise | 0.293 (0.281 to 0.306) | +0.969 (sample 1, element 1) |
| DHLx1, switches | fall | 0.277 (0.266 to 0.289) | -0.903 (sample 72, element 5) |

As on ten samples, the switches give a fifth of the DUT's sigma on the rising input and a seventh on the falling one. In quadrature they would add 1.8 % and 1.0 % to it, less than the half-width of the DUT's own interval (about 4 %).

### Running a shard on more machines

`opvar study ring --scheduler ADDRESS` sends the samples of a shard to the workers of a Dask distributed scheduler (`distributed` 2026.11.0) instead of the local pool. The worker runs the same function in the same kind of run folder under its own `build/runs/`, with one ngspice thread. The client writes the rows in sample order, as it does for the local pool, so a resumed shard starts at the first sample without a row. Before it sends a sample the client refuses a scheduler without workers, a worker with more than one thread (the CPU seconds of a row are the rusage of the worker's children), and a worker with another ngspice, OSDI model or commit. A sample whose worker dies is a tool failure once the scheduler has used up its retries, so nothing is recorded for it and the shard stops there.

`tests/test_dask.py` starts a `distributed.LocalCluster` with two single-threaded workers. Two REF samples at 1.8 nm give the same rows and crossings there as on the local pool, except the CPU time, memory, folder size and run id. A worker that kills itself in the middle of sample 1 leaves rows for sample 0 only and an incomplete manifest, and the shard then resumes with samples 1 to 3. The 100-sample shards above ran on the local pool.

## Sampling

Each length is L = L0 + sigma_L z. The standard normal z comes from numpy's PCG64, seeded by a SeedSequence of the specification's seed and the key (sample, element, role, device), with the roles DUT, INV, S, SW, DRIVER and LOAD. The same key gives the same z in every ring type and at every sigma level, so the 3.6 nm samples are the 1.8 nm samples with twice the deviation. A length at or below 1 nm is a circuit outcome reported with its key.

Only the roles of a shard's frame vary, and every other device keeps its drawn length. A cell ring varies its DUTs alone, so its inverters and switches are a fixed measuring frame. The reference ring varies its inverters, which are its cells under test, and its switches. The variant word after the sigma level names another frame, and `swindep` and `stepXpY` may follow it in that order.

| Variant | Roles that vary in a cell ring | In the reference ring | Use |
|---|---|---|---|
| none | DUT | INV, S, SW | every cell statistic and product, uniformity at sigma 0 |
| `all` | DUT, INV, S, SW | not defined | the records taken before the frame was fixed, kept to show the first-position change |
| `switches` | S, SW | S, SW | the off-switch comparison |
| `swindep` after a frame | as the frame | as the frame | SW drawn on its own keys, beside the shared draws |

The DUT frame was chosen for two measured reasons. With every device varied, the first element of a setting is driven through SW_s by the ring's last inverter and in its other settings by its neighbour's, which no solve of periods and high times separates. A POCV sigma must also describe the cell alone, because a timing tool adds the driver's own sigma along the path. Both effects are measured in the section "The 1.8 and 3.6 nm levels".

The manifest of every shard records its varied roles and switch-draw scheme. A shard resumes, and a CI rerun compares, only under the same roles and scheme, and stops naming both otherwise. A manifest without these entries, or with entries of the wrong type, stops both. The cell-ring records taken at 1.8 and 3.6 nm before the frame was fixed were renamed to the variant `all` with their rows unchanged (DHLx1 `s3p6-swindep` became `s3p6-all-swindep`), and their manifests gained `roles`, `switch_draws` and `recorded_as`, the name they were recorded under. The sigma-0 manifests gained the same entries. At sigma 0 every frame gives the drawn lengths, so their rows hold for any frame.

## Flip-flop bench

A flip-flop cannot sit in the ring, so DFFHQNx2 and SDFHx1 get a direct clock-to-Q bench at 0.50 V. An ideal 40 ps ramp drives INVx1, whose output drives CLK, and QN drives the inputs of four INVx1 with their outputs open, the fan-out-of-four of section III of "On-chip sampling of within-die delay variation". D comes from an ideal source with a 40 ps ramp, 900 ps ahead of the driver ramp (50 % to 50 %). SDFHx1 holds SE low and moves SI opposite to D. Each sample starts with `uic`, clocks in an unmeasured 0, then captures a 1 (QN falls) and a 0 (QN rises). The delay runs from CLK at the flip-flop's pin to QN, at 50 % of VDD, and the bench also records the CLK and QN slews and the charge into the four load inputs. Only the flip-flop's lengths vary, with the DUT draws of ring element 0 in the ring sample of the same index, so bench and ring are paired. The maximum step is 1 ps, and at 0.5 ps the sigma-0 delays moved by at most 0.004 ps.

A capture that gives no QN edge is a circuit outcome: the sample is left out by index and counted, and never gives a delay. A missing measurement that the deck always gives, an ngspice error or an unparsed line stops the shard as a tool failure. `opvar build` checks that the data lead is at least three times the greatest recorded D setup time of the cell (DFFHQNx2 174.2 ps and SDFHx1 214.3 ps, both at D slew 640 ps and CLK slew 10 ps, so the 900 ps lead covers 642.8 ps), reruns the sigma-0 sample and samples 0 and 57 at 1.8 nm of each flip-flop within 1 % or 0.5 ps, compares the sigma-0 delays with the written library, and runs the half-step rerun below.

Both shards at 1.8 nm hold 100 samples. Samples 0 to 9 are the first run's, and samples 10 to 99 were added by a second run of `opvar study bench`, one worker a cell, on the DUT draws of ring element 0 as before. No capture of either cell failed to give a QN edge.

| Cell | QN edge | Sigma 0 (ps) | 1.8 nm, 100 samples: mean / sigma, 95 % interval (ps) / CV | Outcomes | Runs |
|---|---|---|---|---|---|
| DFFHQNx2 | fall | 144.963 | 144.62 / 3.507 (3.079 to 4.074) / 2.43 % | 0 | bench-20261221T143001-20788, bench-20261221T204100-6493 |
| DFFHQNx2 | rise | 128.685 | 128.32 / 2.535 (2.226 to 2.945) / 1.98 % | 0 | as above |
| SDFHx1 | fall | 130.265 | 130.16 / 3.825 (3.358 to 4.443) / 2.94 % | 0 | bench-20261221T143128-20898, bench-20261221T204742-8224 |
| SDFHx1 | rise | 126.623 | 126.92 / 3.190 (2.801 to 3.706) / 2.51 % | 0 | as above |

The ten-sample sigmas (DFFHQNx2 3.473 and 1.827 ps, SDFHx1 4.236 and 2.807 ps) lie inside these intervals except DFFHQNx2's rise, which was 28 % low. In both flip-flops the falling QN edge, which follows the capture of a 1, carries the larger sigma and CV, by a factor of 1.23 (DFFHQNx2) and 1.17 (SDFHx1) on the CV. `reports/tt_0p50v_25c/bench.md` gives the figures with their runs, and `cells.md` sets them beside the ring cells.

A sample at 1.8 nm of the second run cost 4.0 CPU-s for DFFHQNx2 (3.3 to 5.0) and 4.2 CPU-s for SDFHx1 (3.7 to 5.6), one worker each beside the seven workers of the clock-gate rings. The first run's ten samples cost 6.7 and 7.2 CPU-s, with two samples at a time on a machine running about ten other ngspice processes. The first ten records were taken under run ids that began with `ring-`, because the shared runner named every run so, and were taken again under `bench-` run ids with the same figures.

### Half-step rerun

The second simulation of the bench figures runs samples 0 to 9 of each 1.8 nm shard again at half the maximum step (0.5 ps) and compares, per QN edge, their mean and sigma with the figures that `bench.md` gives for the same samples, in its section "Samples 0 to 9". The mean must agree within 2 % and the sigma within 10 %. The number of valid samples must be the same, and a sample that stops at half step fails the check. It runs in `opvar build` and as `opvar bench halfstep`, which takes another copy of the report with `--report`.

On the committed report (`opvar bench halfstep` at 8c9bc7c) every mean moved by 0.003 ps at most and every sigma by less than 0.001 ps, over 20 samples that cost 147 CPU-s. On a copy of the report with the QN rise and fall rows exchanged the check failed on six counts. DFFHQNx2 missed on both mean and sigma of both edges (means +11.79 % and -10.55 %). SDFHx1 missed on the sigma alone (+50.90 % and -33.74 %), because its two mean delays over these ten samples lie 1.3 % apart, inside the 2 % bound, so for SDFHx1 it is the sigma that catches an exchange.

### Clock-to-Q against the library

The sigma-0 bench delay is compared, for each QN edge, with the written CLK to QN table of the 0.50 V library, interpolated bilinearly at the bench's own CLK slew (13.9 ps at the pin) and load. A point outside the table's grid is refused. The load is the charge the four inputs take up to the delay threshold over the swing (1.58 to 1.60 fF), not their full-swing charge (2.266 fF). Four gate inputs load QN less than their full charge suggests, because much of it arrives after QN has crossed 50 %. At the full-swing load the tables stand 3.1 to 4.9 % above the bench, while a 2.266 fF capacitor in place of the inverters, driven by a straight ramp, matched the table within 0.3 ps. The limit is 2 % or 1 ps. It must stay below the separation of the two edges, because with the tables exchanged the check must miss.

| Cell | QN edge | Bench - table | With rise and fall exchanged |
|---|---|---|---|
| DFFHQNx2 | fall | +1.00 % | +14.13 %, caught |
| DFFHQNx2 | rise | +1.18 % | -10.46 %, caught |
| SDFHx1 | fall | +1.17 % | +4.48 %, caught |
| SDFHx1 | rise | +1.31 % | -1.91 %, inside the limit |

SDFHx1's edges differ by 3.64 ps against its 2.61 ps limit, so an exchange is caught on the falling edge only, with 1.04 ps to spare. The bench's INVx1 driver puts it 1.0 to 1.3 % above a straight ramp of the same slew, which is most of the remaining difference.

### Latch clock bench

The latches' CLK to Q sigma has no ring, so its second simulation is the same bench with DHLx1 or DLLx2 in place of the flip-flop (`[bench] latch_cells`, `latch_shards`). The open phase lasts the 600 ps of `clock_high_ps` and the closed phase the 1,200 ps of `clock_low_ps`. DHLx1 opens on the rising CLK edge, as the flip-flops do. DLLx2 opens on the falling edge, so the driver rests at 0 V and its ramp into INVx1 rises. Each sample opens the latch once, unmeasured, with D at 0. D moves to 1 while the latch is closed, 900 ps ahead of the opening edge, and that opening is measured (Q rises). The latch closes, D moves to 0, and the next opening is measured (Q falls). A Q that does not leave its old rail, cross the thresholds or reach the new rail within the open phase is the circuit outcome "no Q edge". The latches have a record layout and an input hash of their own, so the flip-flop records and their hash (ca907771f322399d) are unchanged.

Both latches ran 100 samples at 1.8 nm on the draws of ring element 0, with no outcome, at 1.9 CPU-s a sample for DHLx1 and 2.2 for DLLx2 (medians, one worker beside the two sigma studies). `clock_bench_figures` gives each shard's count, mean and sigma per output edge, with the mean CLK slew and load, to the sigma stage.

| Cell | Q edge | Sigma 0 (ps) | Bench - table at sigma 0 (limit 2 %) | 1.8 nm, 100 samples: mean / sigma, 95 % interval (ps) / CV |
|---|---|---|---|---|
| DHLx1 | rise | 91.493 | +1.72 % | 91.82 / 2.656 (2.332 to 3.086) / 2.89 % |
| DHLx1 | fall | 85.622 | +1.44 % | 85.48 / 2.295 (2.015 to 2.666) / 2.68 % |
| DLLx2 | rise | 76.164 | +1.12 % | 76.57 / 2.163 (1.899 to 2.512) / 2.82 % |
| DLLx2 | fall | 111.339 | +0.62 % | 111.51 / 2.628 (2.307 to 3.053) / 2.36 % |

The sigma-0 check uses the rising_edge arc of DHLx1 and the falling_edge arc of DLLx2, at the bench's own CLK slew (13.9 ps for DHLx1, 11.1 ps for DLLx2) and load up to the delay threshold (1.54 to 1.58 fF), with the flip-flops' 2 % or 1 ps limit. DHLx1's rising Q is closest to it, 1.54 ps against 1.80 ps. With rise and fall tables exchanged every edge misses (DHLx1 +8.07 % and -4.50 %, DLLx2 -31.2 % and +48.0 %). The build reruns the sigma-0 sample and sample 57 at 1.8 nm of each latch.

## Sigma benches

Every delay arc gets its sigma from a bench of the cell alone (`src/opvar/decks/sigma.sp.j2`, `opvar study sigma`). The measured pin takes the delay table's straight ramp up and, in the same transient, down again, the output drives a capacitor, and the side pins sit in the arc's state: CLK held transparent for the latches' D to Q, ENA high and SE low with CLK low for the settle time first for the clock gates, D set while the latch is closed before each opening edge for the latches' CLK to Q, and for the flip-flops a short CLK pulse that stores 0 before the two measured captures, with SE low and SI opposite to D on SDFHx1. Only the DUT's lengths vary, with the draws of ring element 0 in the ring sample of the same index, which are also the draws of the flip-flop bench sample of that index. One sample is one ngspice session that loops over its points with `alterparam` and `reset`, at the nominal tables' 1 ps maximum step. The settle time is 500.37 ps and the gap after each measured ramp 2,500 ps, so that no source corner and no stop lies on the 1 ps step grid, and a test checks every deck for it. Off the grid one DLLx2 D to Q sample (15, at 640 ps and 0.72 fF) still stopped on "timestep too small" at its falling D corner, 3.8 ns in. That arc's deck runs at a 10 pA current tolerance (`[sigma] options`), where the sample runs and its rising delay moves by 0.0003 ps, and its sigma-0 record was taken again; the other arcs keep ngspice's defaults and their input hashes. An output that does not leave its old rail, cross the thresholds or reach the new rail within its window is a circuit outcome of the sample; the sample is left out of every figure of its shard by index and counted, and never gives a delay.

At sigma 0 the bench gives the written 0.50 V tables of all eight arcs within 1 % or 0.5 ps at every point it runs (33 points of the study, and the whole 7 x 7 grid of the two pilot arcs). Most points agree within 0.01 ps, since the deck is the nominal tables' own ramp and step. The exceptions are the falling D to Q edge of both latches, 0.38 ps (DHLx1) and 0.37 ps (DLLx2) faster than the table at (40 ps, 0.72 fF), where the nominal table starts its falling edge from an operating point with D high and the bench from a rise 2.5 ns earlier, and SDFHx1's rising QN edge at (10 ps, 46.08 fF), 0.29 ps slower. The stage "sigma benches" of `opvar build` runs this comparison on the committed sigma-0 records.

### Operating point

The ring cells' D to Q and CLK to GCLK arcs run at one more point, the DUT's operating point in its sigma-0 ring. `opvar study operating` runs the ring in the five settings that hold element 0, with a zero-volt source between its DUT output and the inverter input, and measures the DUT input's 10 to 90 % slew and the charge into the inverter input from the DUT input's crossing of VDD / 2 to the output's, over the voltage the output moved in that time. The five settings agree within 0.2 ps in slew and 0.01 fF in load.

| Cell | Input slew rise / fall (ps) | Load up to the threshold rise / fall (fF) | Ring DUT delay rise / fall (ps) | Sigma-0 bench at the point, rise / fall (ps) |
|---|---|---|---|---|
| DHLx1 | 29.75 / 21.08 | 0.400 / 0.390 | 50.34 / 56.95 | 51.14 / 56.98 |
| DLLx2 | 29.36 / 20.30 | 0.398 / 0.394 | 56.31 / 65.98 | 57.02 / 65.80 |
| ICGx1 | 97.64 / 69.73 | 0.403 / 0.391 | 55.12 / 48.15 | 54.44 / 47.08 |
| ICGx3 | 95.36 / 68.53 | 0.401 / 0.392 | 65.90 / 58.04 | 61.92 / 53.29 |

The load lies under the table's first load of 0.72 fF, as the review found (about 0.40 fF). One capacitor serves both edges, so the bench takes the mean of the two loads. The sigma-0 bench with a straight ramp of the in-ring slew gives the ring's own DUT delay within 2.3 % for the latches and ICGx1, and 6.0 % and 8.2 % faster for ICGx3, whose in-ring CLK edge, from INVx1 through a switch, is far from straight at 95 ps. The build holds this comparison to 10 %, which a doubled slew exceeds (at the first load the ICGx3 table rises 44 % from 80 to 160 ps, around its in-ring slew of 95 ps), and the operating point to the ring inputs it was taken under.

### Pilot and sub-grid

The pilot ran 20 paired samples on the whole 7 x 7 grid of ICGx3 CLK to GCLK and DHLx1 D to Q at 1.8 nm (runs in `reports/tt_0p50v_25c/sigma.md`). From a sub-grid, each fill interpolates either the sigma or its ratio to the nominal table, bilinearly on the index values or on their logarithms, and is compared with the pilot's own sigma at every point off the sub-grid. The bound is half the specification's sigma bound, 5 % or 0.1 ps.

On the plan's 4 x 4 sub-grid (every other point) no fill holds the delay sigma on either arc. The best, the sigma on linear axes, misses ICGx3 rise by +5.33 % at (320 ps, 23.04 fF), ICGx3 fall at five points (worst +7.32 % at 80 ps, 23.04 fF), DHLx1 rise by +5.68 % at (320 ps, 5.76 fF) and DHLx1 fall at six points (worst +7.09 % at 80 ps, 5.76 fF). The delay sigma grows with the input slew from about 0.5 ps at 10 ps to about 4 ps at 640 ps, slowly below 80 ps and then in proportion, so a straight line from 40 to 160 ps overstates it at 80 ps. The ratio to the nominal table and the logarithmic axes do worse. The slew sigma holds on the 4 x 4 sub-grid as a sigma on linear axes on both arcs.

The denser sub-grid that holds takes the slews at positions 0, 2, 3, 4 and 6 (10, 40, 80, 160, 640 ps) and the loads at positions 0, 2, 3, 4, 5 and 6 (0.72, 2.88, 5.76, 11.52, 23.04, 46.08 fF), 30 points. ICGx3 needs the 80 ps slew and DHLx1 the 5.76 and 23.04 fF loads. With the sigma on linear axes its worst pilot points are, in delay, ICGx3 +2.66 % rise and -2.42 % fall, DHLx1 +4.14 % rise and -2.41 % fall, and in slew at most 0.091 ps against the 0.1 ps floor (DHLx1 fall, where the slew sigma is 0.75 ps). So both quantities are filled as a sigma, bilinearly on linear axes, and the study runs the 30 points, the two check points and the operating point. The check point (20 ps, 1.44 fF) stays off both axes of the sub-grid; (320 ps, 23.04 fF) now lies on a load of the sub-grid and checks the fill along the slew axis in its last interval.

`reports/tt_0p50v_25c/sigma_fill.md` gives the chosen fill against the measured sigma at every measured point it does not use, from the committed records alone: the 19 pilot points off the sub-grid on both pilot arcs (20 samples) and the two check points of every study arc (100 samples), both edges, with a histogram per arc. Every one of these points lies within its bound. On the pilot points (runs sigma-20261221T234207-27703 for ICGx3 and sigma-20261221T234933-29003 for DHLx1) the median error is within 0.03 % on both arcs and quantities, and the worst delay errors are +2.66 % (ICGx3) and +4.14 % (DHLx1). The larger slew shares, +33.1 % for ICGx3 and +12.2 % for DHLx1, both on the falling edge at 640 ps and 1.44 fF, stand where the slew sigma is small (0.11 and 0.75 ps), so the 0.1 ps floor of the pilot bound holds them. The check points of the four ring arcs are within 4.6 % (DLLx2 slew fall at 20 ps and 1.44 fF), and those of CLK to Q and CLK to QN within 5.5 % (DFFHQNx2 slew fall at 20 ps and 1.44 fF), as in `sigma.md`.

### Study at 1.8 nm

The four ring arcs ran 100 samples at 0.50 V and 1.8 nm at the 30 sub-grid points, the two check points and the operating point (`results/sigma/*/*/tt_0p50v_25c/s1p8/`; the runs are named in `reports/tt_0p50v_25c/sigma.md`, which gives every figure below with its interval). No sample of any arc was a circuit outcome. The driven shard (`s1p8-driven`) runs the operating point again on the same draws with the ring's own driver in front of the measured pin: INVx1 at drawn lengths, its input ramp 25 ps, an on switch and an off switch on each side. The table below gives the delay sigma at the operating point with the straight ramp and with the ring's driver, ring element 0's in_0 to q_0 sigma on the same draws, the ring check, the pooled in-ring sigma of the ring shard, the level factor, the worst check point and the cost:

| Arc | Output edge | Straight ramp at op, mean / sigma (ps) | Driven at op (ps) | Ring element 0 (ps) | Ring check, driven | Ring pooled (ps) | Level factor | Worst check point | CPU-s a transient |
|---|---|---|---|---|---|---|---|---|---|
| DHLx1 D to Q | rise | 51.35 / 1.225 | 1.267 | 1.227 | +3.2 %, pass | 1.251 | 0.988 | +1.65 % (slew, 20 ps, 1.44 fF) | 1.75 |
| DHLx1 D to Q | fall | 57.03 / 1.692 | 1.728 | 1.720 | +0.5 %, pass | 1.732 | 1.002 | -2.81 % (delay, 20 ps, 1.44 fF) | 1.75 |
| DLLx2 D to Q | rise | 57.19 / 1.123 | 1.183 | 1.127 | +4.9 %, pass | 1.292 | 1.093 | +2.55 % (delay, 320 ps, 23.04 fF) | 1.89 |
| DLLx2 D to Q | fall | 65.76 / 1.789 | 1.831 | 1.821 | +0.5 %, pass | 1.930 | 1.054 | +3.59 % (delay, 320 ps, 23.04 fF) | 1.89 |
| ICGx1 CLK to GCLK | rise | 54.53 / 0.978 | 1.323 | 1.321 | +0.2 %, pass | 1.287 | 0.973 | +0.62 % (delay, 320 ps, 23.04 fF) | 2.89 |
| ICGx1 CLK to GCLK | fall | 46.95 / 0.849 | 1.187 | 1.186 | +0.1 %, pass | 1.204 | 1.015 | +0.85 % (delay, 320 ps, 23.04 fF) | 2.89 |
| ICGx3 CLK to GCLK | rise | 61.97 / 0.813 | 1.110 | 1.117 | -0.6 %, pass | 1.105 | 0.995 | +1.84 % (delay, 320 ps, 23.04 fF) | 3.00 |
| ICGx3 CLK to GCLK | fall | 53.29 / 0.934 | 1.320 | 1.322 | -0.2 %, pass | 1.343 | 1.017 | -1.16 % (delay, 320 ps, 23.04 fF) | 3.00 |

Every arc meets the check points, where the unscaled fill must agree with the bench within 10 % or 0.2 ps, by a wide margin.

The ring check compares the driven bench with ring element 0, because only then does the DUT see the edge it sees in the ring. With the straight ramp the clock gates' sigma at the operating point lies 26 to 29 % under the ring's (ICGx1 -25.9 % and -28.4 %, ICGx3 -27.2 % and -29.4 %, rise and fall). With the ring's driver it lands within 0.6 % of the ring, and the mean delays within 0.2 %. The switch in series makes the ring's CLK edge slow (95 ps rising on ICGx3, from the operating point), and through the switch's resistance the edge bends under the gate's own input current, which depends on its varied devices. The latches' D pins change less with the driver (DHLx1 +3.4 % and +2.1 %, DLLx2 +5.3 % and +2.3 % over the ramp).

The tables are taken from the straight ramp, because that is the input waveform of the nominal tables, of the kit and of `signoff`, and a sigma must belong to the delay that its table gives. The library's sigma is therefore that of the cell under a straight ramp. A clock gate behind a weak, resistive driver, such as the ring's switch, varies about a quarter more, and a designer who drives a clock gate that way should budget for it. The timed paths will show how much of it an ICG chain keeps.

The level factor scales each edge's table to the pooled in-ring sigma, taken over the driven bench at the operating point. It is then the sampling of element 0's draws alone, within 3 % of 1 for DHLx1 and both clock gates and 1.09 and 1.05 for DLLx2, whose element 0 lies 12.8 % under the pool on its rise. The latches' ring edges lie 0.49 ps (DHLx1) and 0.69 ps (DLLx2) apart against a 0.2 ps limit, so their ring checks could tell exchanged edges. The clock gates' edges lie 0.13 ps (ICGx1) and 0.21 ps (ICGx3) apart, so for ICGx1 the ring check cannot tell them, and the readback check covers that case.

The separate deck, the point (640 ps, 5.76 fF) on the nominal tables' own deck with each sample's lengths, one transient per edge from an operating point of its own, is the second simulation of a table point's sigma (`s1p8-separate`, section "Separate deck" of `sigma.md`). The bench's sigma agrees with it within 1.06 % on every arc, edge and quantity, the bench lower by 1.0 to 1.1 % on the latches' falling delay, where the bench's fall follows a rise 2.5 ns earlier. The build holds it to 10 % or 0.2 ps. This closes the second review's case 1: the bench drives the pin with the table's straight ramp, and a slow-slew point agrees with a separate simulation.

One transient (one point of one sample, both output edges) cost 1.75 CPU-s for DHLx1, 1.89 for DLLx2, 2.89 for ICGx1 and 3.00 for ICGx3, with eight workers at once, against 2.4 to 6.4 CPU-s a point in the review, which ran each edge in a transient of its own. The four studies took 8.7 CPU-h (DHLx1 1.6, DLLx2 1.7, ICGx1 2.7, ICGx3 2.7), the pilots 1.2, and the sigma-0, driven and separate shards 0.7 together.

### CLK to Q and CLK to QN at 1.8 nm

The latches' CLK to Q and the flip-flops' CLK to QN ran 100 samples each at 1.8 nm at the 30 sub-grid points and the two check points, on the draws of ring element 0 (a flip-flop bench sample of the same index has the same draws). No sample of any of the four arcs was a circuit outcome. These arcs have no ring, so their tables keep the bench's own level (factor 1), and a sigma from 100 samples carries a 95 % chi-square interval of -12.2 % to +16.2 % (section "Own level" of `sigma.md`). Every figure below is in `reports/tt_0p50v_25c/sigma.md` with its runs.

Each arc has three second simulations:

- the check points, where the unscaled fill must agree with the bench within 10 % or 0.2 ps;
- the clock bench of the cell (INVx1 on CLK, four INVx1 on the output, the same draws), whose delay sigma is compared with the filled table at the bench's mean CLK slew and mean load up to the delay threshold, within the same bound;
- the separate deck, the point (640 ps, 5.76 fF) on the nominal tables' own deck, for delay and slew sigma.

| Arc | Output edge | Worst check point, delay / slew | Clock bench sigma (ps) | Filled table there (ps) | Table - bench | Separate deck, delay / slew | CPU-s a transient |
|---|---|---|---|---|---|---|---|
| DHLx1 CLK to Q | rise | +0.74 % / +1.31 % | 2.6561 | 2.6037 | -1.97 % | 0.00 % / 0.00 % | 1.78 |
| DHLx1 CLK to Q | fall | +1.64 % / +0.97 % | 2.2950 | 2.2212 | -3.22 % | 0.00 % / 0.00 % | 1.78 |
| DLLx2 CLK to Q | rise | +2.04 % / -1.28 % | 2.1628 | 2.1161 | -2.16 % | 0.00 % / 0.00 % | 4.15 |
| DLLx2 CLK to Q | fall | +1.27 % / -1.24 % | 2.6281 | 2.5863 | -1.59 % | 0.00 % / 0.00 % | 4.15 |
| DFFHQNx2 CLK to QN | rise | +2.26 % / -2.33 % | 2.5348 | 2.4797 | -2.18 % | 0.00 % / 0.00 % | 3.40 |
| DFFHQNx2 CLK to QN | fall | +3.04 % / -5.45 % | 3.5073 | 3.4596 | -1.36 % | +0.01 % / 0.00 % | 3.40 |
| SDFHx1 CLK to QN | rise | -1.41 % / -1.07 % | 3.1902 | 3.1123 | -2.44 % | 0.00 % / 0.00 % | 4.44 |
| SDFHx1 CLK to QN | fall | -2.68 % / +0.34 % | 3.8249 | 3.6661 | -4.15 % | 0.00 % / 0.00 % | 4.44 |

The largest slew share, DFFHQNx2 fall at (20 ps, 1.44 fF), is 0.074 ps against the 0.2 ps floor, where the slew sigma is 1.36 ps.

The clock bench's CLK edge reaches the pin at 11 to 14 ps, and its load up to the delay threshold is 1.54 to 1.61 fF, so the comparison reads the table in its first interval on both axes. The table stands under the clock bench on every arc and edge, by 1.4 to 4.2 %, where the bench's CLK edge comes from INVx1 and is not straight. On every arc the two edges' sigmas at the bench point lie further apart than the bound, so a table with its edges exchanged misses. The clock bench's output slew is not compared, because four inverter inputs load QN unlike a capacitor (the slew mean stands 10 % above the table at the full-swing load), and the separate deck holds the slew sigma.

The separate deck agrees with the bench within 0.01 % on all four arcs. The four studies took 12.2 CPU-h (DHLx1 1.6, DLLx2 3.7, DFFHQNx2 3.0 and SDFHx1 3.9), with four to eight workers at once, and the separate decks 0.7 CPU-h. Alone, a sigma-0 sample cost 2.4 CPU-s a point for DHLx1 and 4.6 for DLLx2.

### Half-step rerun of the sigma benches

Samples 0 to 9 of one shard per arc kind (DHLx1 D to Q, DLLx2 CLK to Q, ICGx1 CLK to GCLK and DFFHQNx2 CLK to QN) were run again at (10 ps, 2.88 fF) with a 0.5 ps maximum step (`opvar sigma half-step`, run sigmahalf-20261222T174721-10725, `results/sigma/half_step/`). Per output edge the delay mean must agree with the study record over the same samples within 1 % and its sigma within 10 %. At that point the two edges' means lie at least 9.7 % apart on every arc, so a record with rise and fall exchanged fails, and a test shows it on a copy of the committed record. The means moved by +0.01 to +0.04 % and the sigmas by at most 0.04 %. A transient at half step cost 2.5 (DHLx1) to 6.0 CPU-s (DFFHQNx2), against 1.7 to 4.0 at the study step. The build compares the committed half-step record with the study records and reruns sample 0 of each shard at half step against it.

## Nominal models

Each table pair (delay and slew of one arc and output edge) is one ngspice session that loops over the 49 points with `alterparam` and `reset`. The input is a straight ramp whose 10 to 90 % time is the index slew, and the thresholds and slew derate are those of the kit's SEQ Liberty header (50 % delay, 10 to 90 % slew).

| Arc | Bench |
|---|---|
| D to Q | CLK held at its transparent level (VDD for DHLx1, VSS for DLLx2), D ramps |
| CLK to Q | CLK closes the latch on the old value, D moves, then the measured opening edge (rising for DHLx1, falling for DLLx2) |
| CLK to GCLK | ENA at VDD and SE at VSS as in the ring. CLK is low for the settle time (200 ps at 0.70 V, 500 ps at 0.50 V) so that the enable latch loads, then rises. For the falling table it stays high for the tail before the measured fall |
| CLK to QN | CLK stores the old value with a fast pulse, D moves a settle time before the measured rising edge (SDFHx1 with SE low and SI opposite to D) |
| pin capacitance | charge drawn from the pin's source over one swing, rise and fall, with the other input at either level. A clock gate keeps CLK low unless CLK is measured, and alters ENA (for CLK and SE) or SE (for ENA). A flip-flop alters D when CLK is measured and CLK otherwise, and holds its other pins low |

The same sessions give the internal energy of every delay point. The charge the VDD source delivers is integrated from the start of the input ramp over the ramp and the tail (1.5 ns at 0.70 V, 4 ns at 0.50 V). The leakage over that window, taken as the mean of the supply current just before the edge and at the end, is subtracted, and so is C_load VDD^2 when Q rises, because that energy is the load's. The Liberty therefore carries the energy the cell itself dissipates, and a tool adds half C VDD^2 per output edge for the net. Two checks hold this definition:

- `tests/test_nldm_bench.py` runs the benches on a stand-in that charges Q from VDD through an internal 2 fF. The hand calculation gives an internal energy of 2 fF x VDD^2 (0.98 fJ at 0.70 V) when Q rises and zero when it falls, and the bench gives both within 0.01 fJ.
- `opvar build` runs a full D cycle through each latch at one point per corner (a second simulation, rise then fall in one run, with C_load VDD^2 taken off once) and compares it with the rise plus fall energy the written library carries, within 3 %. On DLLx2 at 0.70 V (40 ps, 5.76 fF) the cycle gave 1.6645 fJ against 1.6782 fJ from the two tables (-0.8 %). Counting the load's C VDD^2 twice or not at all moves the sum by 2.8 fJ there. Taking it from the falling edge instead leaves the sum alone but makes the falling energy negative, and the record reader refuses a recorded energy below -0.05 fJ.

The first falling CLK to GCLK bench held CLK high for the settle time only, and at 23 fF GCLK had not reached 90 % of VDD when CLK fell, so the slew measurement found no crossing and stopped the study. The high phase is now the tail, which the slowest rise of the table fits in.

DLLx2 at 0.50 V needs about 8.4 Newton iterations per time point in these benches against 2.1 for DHLx1 (one D to Q point at 40 ps and 11.52 fF: 38,348 iterations over 4,566 time points against 9,490), so its tables cost three times as much. The ring does not show this (198 CPU-s a sample against 185 for DHLx1), and we have not found the cause.

### Setup, hold and minimum pulse width

Setup and hold of D are taken against the closing edge of CLK (falling for DHLx1, rising for DLLx2), for D rising and falling, on a 4 x 4 template of D slew by CLK slew (5, 20, 80 and 320 ps at 0.70 V, 10, 40, 160 and 640 ps at 0.50 V). Q carries 2.88 fF. Times are between the 50 % points of D and CLK.

Every transient starts from the DC operating point, with each source at its first value. What a cell needs depends on how its pins moved before the measured edge, so every point is bisected under two input histories, a latch's setup and hold under three, and the table takes the greatest, most demanding value. Each history's own table is recorded beside it, in the folders `moved/`, `settled/` and, for a latch, `transparent/` (setup and hold tables only) of the cell's record, and the record reader refuses a table that is not the worst of its histories at every point.

| History | Before the measured event |
|---|---|
| moved | the cell stores the old value with 10 ps CLK edges, takes a reference capture in the same transient with the pin at its new level, and stores the old value again, so the pin returns to its old level 0.4 to 0.9 ns (0.70 V) or 1.0 to 2.2 ns (0.50 V) before the measured edge of a setup |
| settled | the pin holds its old level from the operating point through one CLK cycle at the measured ramps, which stores the old value, and moves only in the measured event. The reference comes from a transient of its own in the same history, with the two edges of the event two gaps apart, from the end of one ramp to the start of the next. It is simulated in the first session of a search and kept for the later ones |
| transparent | latch setup and hold only: CLK at its open level and D at its old level from the operating point, as through a long open phase, up to the closing edge at the measured ramp; D moves only in the measured event. The reference is taken as for settled |

A latch opened shortly before the event, as under the moved and settled histories, keeps the nodes between its stacked devices away from their DC levels for tens to hundreds of nanoseconds after the opening edge. That moves D to Q by 0.5 to 2 ps, and behind a 640 ps CLK ramp, where D to Q near the 10 % push-out falls by less than 0.1 ps per ps of setup, it moves the setup by up to 18 ps. The transparent history has no opening edge.

For a pulse width the pin is D of a latch or flip-flop, or ENA before a clock gate's low pulse, and under both histories it moves to its new level while the cell is opaque, about one gap before the measured pulse. ENA stays high through a clock gate's high pulse.

| Figure | Passes when |
|---|---|
| setup | Q reaches the new value with a D to Q delay at most 10 % above the reference of the same slews and history (D far ahead of the close), and holds it at the stop |
| hold | Q never leaves the stored rail by 10 % of VDD or more, and ends on it |
| minimum pulse width | an enabling pulse gives a CLK to Q delay at most 10 % above that of a long pulse, and Q holds the new value; the table takes the greater of D rising and D falling |

A larger separation or width passes and a smaller one fails. Each search first checks that the high end of its bracket passes and the low end fails, and a bracket that does not hold the boundary stops the study with the table, point and history named. It then halves the bracket exactly ten times. All 16 points of a table advance together under each of its histories, one ngspice session per step, each point and history at its own trial value. The maximum step is 1 ps at 0.70 V and 2 ps at 0.50 V. Halving it on DHLx1's setup_fall, hold_rise and pulse width moved no hold_rise end at 0.70 V, no pulse width by more than 0.0002 ps, and setup_fall and hold_rise at 0.50 V by at most one final bisection step (0.98 ps). setup_fall at 0.70 V did not run at the half step, because a moved trial stopped on "timestep too small" at the end of its 6.25 ps D ramp. These half-step runs used the study's code at d14b716, and their rows were not kept.

Each transient stops two and a half steps and a seventh of a step after its judged end. Settled pulse trials of DHLx1 at 0.50 V, of DLLx2 at 0.70 V and a settled ENA setup trial of ICGx1 at 0.50 V stopped on "timestep too small" at the stop itself when it lay two and a half steps after the end, and ran with the later stop.

At the slowest CLK slew the minimum pulse is narrower than its own edges (82 to 101 ps against a 400 ps ramp at 0.70 V). Such a pulse is a triangle cut where the two ramps meet, and it still passes the value.

A second simulation holds each written library: at one setup and one hold point per cell, chosen where the value lies well away from zero and from the other D edge's, the event is simulated again under each history of the table at the value read back from the library plus three final bisection steps (all must pass) and minus three (at least one must fail). On every table point (1, 1) and pulse width at slew 1 of both latches and corners, 19 of the 20 recorded values were confirmed, and all 20 doubled and 19 of the 20 exchanged values were caught on value. The twentieth is DHLx1 setup_rise at 0.70 V, 1.17188 ps, which is also setup_fall's exchanged value. Three steps below it lies 0.000005 ps, where the D ramp starts 5 x 10^-18 s after the CLK ramp, and ngspice stops there on "timestep too small", which fails the confirmation as a tool failure. These confirmations ran at d14b716. A doubled value cannot be caught where its magnitude is under the margin (1.17 ps at 0.70 V, 2.93 ps at 0.50 V), which holds for five points of the committed latch tables. Exchanged edges cannot be caught where the two edges differ by less than the margin: DLLx2 hold at (3, 0) and (3, 1) at 0.70 V, and DLLx2 setup at (0, 0) and (1, 0) at 0.50 V.

`tests/test_settled_setup.py` simulates one point apart from the benches, with a deck of its own (`tests/cases/constraint/settled_setup.sp`): DFFHQNx2 D setup with D rising at 640 / 640 ps and 0.50 V, from the operating point with D low through an earlier CLK pulse, at the setup that the committed library carries, against a reference with D 1.2 ns ahead. At the written 59.96 ps QN falls 366.58 ps after CLK against a reference of 341.85 ps (+7.2 %). At 58.98 ps, the bisection's last failing value, the same deck gives 376.29 ps (+10.08 %), and at 20 ps QN does not fall.

`tests/test_transparent_setup.py` does the same for a latch with a deck of its own (`tests/cases/constraint/transparent_setup.sp`): DLLx2 D setup with D rising at 10 / 640 ps and 0.50 V, CLK and D low from the operating point, D rising at the setup that the committed library carries ahead of the 640 ps closing ramp, against a reference with D 1.2 ns ahead. At the written 147.85 ps Q rises 71.37 ps after D against a reference of 64.94 ps (+9.90 %). At 146.88 ps, the bisection's last failing value, the same deck gives +10.003 %, and at 129.30 ps, the settled history's value, +12.0 %.

CI reruns one constraint point per cell and corner by the full bisection under each history of its table and holds each history to its record within the largest of 1 %, 0.5 ps and one final bisection step.

A clock gate's latch closes on the rising CLK edge, so setup and hold of ENA (with SE low) and of SE (with ENA low) are taken against that edge, on the same 4 x 4 template, with 2.88 fF on GCLK. Every bench holds CLK low from time zero (200 ps at 0.70 V, 500 ps at 0.50 V) before its first edge. Under the moved history the latch loads 1 in that time, a long pulse gives the reference CLK to GCLK delay, and an unmeasured pulse stores the old value. Under the settled history the pin sits at the level the latch is to hold from the operating point, and one CLK pulse at the measured ramps follows. A setup with the pin falling takes its reference from that pulse, which the latch holding 1 passes to GCLK.

| Figure | Passes when |
|---|---|
| setup, pin rising | GCLK rises with a CLK to GCLK delay at most 10 % above the reference and holds VDD at the stop |
| setup, pin falling; hold, pin rising | GCLK never rises by 10 % of VDD or more and ends low |
| hold, pin falling | GCLK rises within the push-out and, once within 2 % of VDD, never sags by 10 % of VDD |
| high pulse (`rise_constraint`) | GCLK rises within the push-out and comes within 10 % of VDD |
| low pulse (`fall_constraint`) | the latch holds 0 with ENA high before the pulse, and after the pulse GCLK rises within the push-out and holds VDD |

The low pulse must load the latch, so before it CLK is high, the gate is enabled and GCLK is low. Under the moved history ENA falls and rises again while CLK is high, with an unmeasured low pulse between that stores 0. Under the settled history ENA is low from the operating point through the first low phase and rises while CLK is high.

The ngspice current tolerance of the clock-gate decks is 100 pA (`gate_abstol_a`), because at the default 1 pA settled ICGx1 trials stopped on "timestep too small".

A flip-flop captures on the rising CLK edge, so setup and hold of every data pin are taken against that edge on the same template, with 2.88 fF on QN. The other data pins of SDFHx1 sit at levels that let the constrained pin decide the captured value, and the Liberty `when` names them:

| Pin | Other pins | `when` | Captured value for the pin rising |
|---|---|---|---|
| D | SE low, SI low | `!SE & !SI` | 1 |
| SE | D low, SI high | `!D & SI` | 1 (SI) |
| SI | SE high, D low | `!D & SE` | 1 |

A flip-flop has no reset. Under the moved history every bench stores the old value, the one the pin's first level gives, with a fast CLK pulse. Under the settled history the pin sits at its first level from the operating point, and one CLK pulse at the measured ramps stores that value.

| Figure | Passes when |
|---|---|
| setup | QN reaches the new value with a CLK to QN delay at most 10 % above the reference, and holds it at the stop. The moved history's reference is a capture with the pin settled long before the edge and the same CLK ramp, in the same transient, after which the old value is stored again |
| hold, moved | the flip-flop first stores the value of the pin's later level, the pin holds its earlier level through the edge and moves after it, and QN reaches the value of the earlier level within the push-out of the reference and holds it |
| hold, settled | the pin holds its earlier level from the operating point through the cycle and the edge and moves after it, and QN never leaves the stored rail by 10 % of VDD and ends on it |
| high pulse (`rise_constraint`) | D holds the new value through a low phase, CLK rises and falls again after the width, and QN reaches the new value within the push-out of a long pulse and holds it |
| low pulse (`fall_constraint`) | D moves while CLK is high, CLK falls and rises again after the width, and QN reaches the new value within the push-out and holds it |

A late edge can slow or spoil a capture that moves QN, and it can flip a stored value that QN already shows, so the two hold histories differ in kind. Each pulse side takes the greater of capturing D rising and D falling. SDFHx1 has 13 tables (setup and hold of D, SE and SI for both edges, and the pulse widths), DFFHQNx2 five. The 10 uOhm shorts are raised in the prepared netlist (see Kit preparation), so the flip-flop decks keep the default current tolerance.

Between the moved and settled histories, the settled one is the greater at these counts of points, and the moved one or both together at the rest:

| Cell and corner | Setup | Hold | Pulse width | Largest settled over moved (ps) | Largest moved over settled (ps) | CPU-s | Run |
|---|---|---|---|---|---|---|---|
| DHLx1, 0.70 V | 16 of 32 | 0 of 32 | 0 of 8 | 0.78, setup_rise at (2, 1) | 0.39, setup_fall at (0, 0) | 1,790 | constraint-DHLx1_ASAP7_75t_R-tt_0p70v_25c-20261223T152503 |
| DHLx1, 0.50 V | 22 of 32 | 0 of 32 | 0 of 8 | 3.91, setup_fall at (1, 3) | 0.98, setup_fall at (2, 1) | 2,153 | constraint-DHLx1_ASAP7_75t_R-tt_0p50v_25c-20261223T152503 |
| DLLx2, 0.70 V | 22 of 32 | 0 of 32 | 2 of 8 | 3.91, setup_fall at (3, 0) | 2.34, hold_fall at (3, 0) | 2,578 | constraint-DLLx2_ASAP7_75t_R-tt_0p70v_25c-20261223T152503 |
| DLLx2, 0.50 V | 25 of 32 | 0 of 32 | 2 of 8 | 20.51, setup_rise at (1, 3) | 5.86, hold_fall at (3, 2) | 3,119 | constraint-DLLx2_ASAP7_75t_R-tt_0p50v_25c-20261223T152503 |
| ICGx1, 0.70 V | 25 of 64 | 0 of 64 | 0 of 8 | 0.78, SE_setup_rise at (3, 3) | 0.78, ENA_hold_rise at (2, 3) | 2,353 | constraint-ICGx1_ASAP7_75t_R-tt_0p70v_25c-20261223T070024 |
| ICGx1, 0.50 V | 22 of 64 | 0 of 64 | 0 of 8 | 1.95, ENA_setup_rise at (3, 2) | 2.93, ENA_hold_rise at (3, 3) | 2,264 | constraint-ICGx1_ASAP7_75t_R-tt_0p50v_25c-20261223T081508 |
| ICGx3, 0.70 V | 27 of 64 | 0 of 64 | 0 of 8 | 0.78, SE_setup_rise at (3, 3) | 1.17, ENA_hold_rise at (3, 3) | 2,569 | constraint-ICGx3_ASAP7_75t_R-tt_0p70v_25c-20261223T070024 |
| ICGx3, 0.50 V | 19 of 64 | 1 of 64 | 1 of 8 | 1.95, SE_setup_rise at (3, 2) | 2.93, SE_hold_rise at (3, 3) | 2,563 | constraint-ICGx3_ASAP7_75t_R-tt_0p50v_25c-20261223T081508 |
| DFFHQNx2, 0.70 V | 25 of 32 | 0 of 32 | 0 of 16 | 1.95, D_setup_rise at (2, 3) | 27.34, D_hold_fall at (3, 0) | 1,816 | constraint-DFFHQNx2_ASAP7_75t_R-tt_0p70v_25c-20261223T070026 |
| DFFHQNx2, 0.50 V | 28 of 32 | 0 of 32 | 1 of 16 | 7.81, D_setup_rise at (3, 3) | 73.24, D_hold_fall at (3, 0) | 2,055 | constraint-DFFHQNx2_ASAP7_75t_R-tt_0p50v_25c-20261223T070025 |
| SDFHx1, 0.70 V | 81 of 96 | 0 of 96 | 1 of 16 | 3.13, D_setup_fall at (3, 3) | 32.42, SE_hold_fall at (3, 0) | 5,161 | constraint-SDFHx1_ASAP7_75t_R-tt_0p70v_25c-20261223T081508 |
| SDFHx1, 0.50 V | 92 of 96 | 0 of 96 | 3 of 16 | 13.67, D_setup_fall at (3, 3) | 90.82, SE_hold_fall at (3, 0) | 6,095 | constraint-SDFHx1_ASAP7_75t_R-tt_0p50v_25c-20261223T081508 |

At 640 / 640 ps and 0.50 V the settled history sets DFFHQNx2 D setup rising at 59.96 ps, where the moved history needs 52.15 ps, DLLx2 D setup falling at 19.92 ps (moved 14.06 ps), SDFHx1 D setup falling at 1.37 ps (-12.30 ps), its SE setup rising and falling at 68.75 and -8.40 ps (63.87 and -16.21 ps) and its SI setup falling at -14.26 ps (-22.07 ps). SDFHx1 D setup falling is 21.88 ps at 10 / 10 ps (17.97 ps), and 0.39 ps at 320 / 320 ps and 0.70 V (-2.73 ps). The latches' and flip-flops' hold tables are the moved history's at every point, and there the two histories lie furthest apart: SDFHx1 D hold falling at 640 / 640 ps and 0.50 V needs 59.96 ps after a moved pin and 4.30 ps after a settled one. The clock gates' hold with the pin falling at 640 / 640 ps and 0.50 V is the same under both histories, -160.74 ps for ICGx1 ENA and -165.63 ps for ICGx3 ENA.

The transparent history is greater than both others at these counts of latch points. It sets no hold point, and no table point went below its value under the two other histories, whose tables the latch runs named above gave again to the last digit:

| Cell and corner | Setup | Hold | Largest transparent over the greater of the others (ps) |
|---|---|---|---|
| DHLx1, 0.70 V | 22 of 32 | 0 of 32 | 1.56, setup_fall at (0, 3) and (1, 3) |
| DHLx1, 0.50 V | 25 of 32 | 0 of 32 | 8.79, setup_fall at (0, 3) and (2, 3) |
| DLLx2, 0.70 V | 16 of 32 | 0 of 32 | 2.34, setup_rise at (0, 3) |
| DLLx2, 0.50 V | 16 of 32 | 0 of 32 | 18.56, setup_rise at (0, 3) |

At the slowest CLK slew and 0.50 V the three histories give, in ps (moved, settled, transparent, the last being the table's value):

| Table point (D slew / CLK slew) | Moved | Settled | Transparent |
|---|---|---|---|
| DLLx2 setup_rise, 10 / 640 ps | 109.77 | 129.30 | 147.85 |
| DLLx2 setup_rise, 40 / 640 ps | 103.91 | 124.41 | 141.99 |
| DLLx2 setup_rise, 160 / 640 ps | 70.70 | 82.42 | 99.02 |
| DHLx1 setup_fall, 10 / 640 ps | 134.18 | 135.16 | 143.95 |
| DHLx1 setup_fall, 160 / 640 ps | 94.14 | 96.09 | 104.88 |
| DHLx1 setup_fall, 10 / 160 ps | 45.31 | 45.31 | 48.24 |

At 0.70 V DLLx2 setup_rise at 5 / 320 ps is 27.34 ps (settled 25.00 ps).

### Leakage and passive energy

Leakage is taken in every state of CLK, D and the stored value that the latch allows. While the latch is transparent the stored value equals D, so each latch has six states: two transparent and four opaque. The states and their Liberty `when` strings are enumerated from the cell's kind and pin names.

A short transient sets each state: the latch opens with D at the value to store, closes where the state is opaque, and D then moves (20 ns at 0.70 V, 50 ns at 0.50 V). The figure is a DC operating point started from that transient's node voltages (`.nodeset`), and it counts the power of VDD and of every input source (gate leakage, under 1.2 pW). The transient average cannot stand for it. Some internal nodes sit between two devices that are both off and relax over milliseconds, and in that time the average was up to 18 % off the operating point of the same state (DLLx2 at 0.70 V, transparent, 176 against 202 pW), while a second window twice as late moved by only 0.01 %. Three checks hold the figure:

- A second operating point, started from the node voltages at twice the settle time, must agree within 1 %. The largest move was 0.39 %.
- For both transparent states of each latch and corner, a 22 ms transient at constant inputs, averaged over 10 to 12 ms, must agree with the operating point within 2 %, and its 20 to 22 ms window within 1 %. The largest departure was -0.99 % (DLLx2, 0.70 V). `opvar build` repeats this for one transparent state per latch and corner against the value read back from the written library.
- `tests/test_power.py` runs the benches on a stand-in cell of resistors between the supplies and from an input, and compares with the hand calculation V^2 / R.

The opaque states have no independent second simulation. Their only check is the agreement of the two operating points.

The library's `cell_leakage_power` is the plain mean over the six states. The kit's shipped DHLx1 at 0.70 V lists a mean of 190.56 pW, 28 % above our 148.90 pW, with its states in a similar order. `signoff` compares leakage only within a factor of 1.35, and we have not traced the difference. Passive energy is the energy drawn from VDD by an input edge that leaves Q alone, less the leakage over the window, on the seven slews of the delay index with Q at 0.72 fF: CLK opening and closing the latch with D equal to the stored value (`when` D & Q and !D & !Q), and D moving both ways while the latch is opaque. The records also keep the input source's own share, which the Liberty leaves out because a timing tool charges the input pin's capacitance to the net.

| Cell and corner | Mean leakage (pW) | CPU-s | Run |
|---|---|---|---|
| DHLx1, 0.70 V | 148.90 | 143 | leakage-DHLx1_ASAP7_75t_R-tt_0p70v_25c-20261220T211019 |
| DHLx1, 0.50 V | 75.99 | 154 | leakage-DHLx1_ASAP7_75t_R-tt_0p50v_25c-20261220T211136 |
| DLLx2, 0.70 V | 184.31 | 143 | leakage-DLLx2_ASAP7_75t_R-tt_0p70v_25c-20261220T211259 |
| DLLx2, 0.50 V | 93.84 | 136 | leakage-DLLx2_ASAP7_75t_R-tt_0p50v_25c-20261220T211416 |

A clock gate has twelve states: the four with CLK low, where the latch holds ENA | SE and GCLK is low, and the eight with CLK high, where the latch holds either value and GCLK shows it. Each state-setting transient holds CLK low for 500 ps at 0.70 V and 1 ns at 0.50 V before any edge. Where CLK is high, GCLK is checked against the stored value. Where CLK is low, GCLK hides it, so after the node voltages are taken the transient raises CLK and reads GCLK. All 16 read-outs came back at the expected rail. Three changes, in `[leakage.clock_gate]` of the specification, apply to the clock-gate benches only:

- The extracted netlists hold 10 uOhm shorts, one of them on the NOR of ENA and SE. Their 1e5 S stamps round off above ngspice's 1 pA current tolerance, so Newton needed about 13 iterations a step instead of 2 and a transparent state came out 5 pW high (108.4 against 103.7 pW at 0.50 V). The benches use a copy of the netlist with these raised to 10 mOhm, below the cell's smallest drawn resistance of 31 mOhm. A 0.1 Ohm floor moved the results by about 0.1 %.
- The state transients step at most 5 ps at 0.70 V and 10 ps at 0.50 V. At 20 ps the state CLK & !ENA & !SE & GCLK stopped on "timestep too small" just after ENA fell.
- After CLK rises on a latch holding 0, an internal stack node creeps up on subthreshold current for some 20 ns, which adds about 0.002 fJ per doubling of the window. Every edge of the pin-energy benches therefore gets 20 ns, with breakpoints at the plain bench's step over each ramp and a 5 ps step elsewhere. Against the plain bench at equal windows this agreed within 0.06 %. The CLK rise energy is about 5 % above the 300 ps figure (0.2438 against 0.2315 fJ at 5 ps, 0.70 V).

Passive energy of a clock gate covers CLK rising and falling with ENA and SE low (`when` !ENA & !SE & !GCLK), and ENA and SE moving both ways with the other data pin low, while CLK is high (GCLK high or low) and while it is low. In the last case the edge moves the stored value but not GCLK. Every case leaves GCLK alone and returns the cell to its start. The VDD share of the CLK rise is negative (-0.245 to -0.114 fJ at 0.70 V), so VDD takes charge back during that edge. The Liberty carries the VDD share as it is.

| Cell and corner | Mean leakage (pW) | CPU-s | Run |
|---|---|---|---|
| ICGx1, 0.70 V | 234.43 | 1,060 | leakage-ICGx1_ASAP7_75t_R-tt_0p70v_25c-20261221T000316 |
| ICGx1, 0.50 V | 119.90 | 1,086 | leakage-ICGx1_ASAP7_75t_R-tt_0p50v_25c-20261221T001313 |
| ICGx3, 0.70 V | 310.03 | 1,433 | leakage-ICGx3_ASAP7_75t_R-tt_0p70v_25c-20261221T002325 |
| ICGx3, 0.50 V | 159.29 | 1,549 | leakage-ICGx3_ASAP7_75t_R-tt_0p50v_25c-20261221T003651 |

The second operating point moved by at most 0.60 %, and the quiet transients of the transparent states agreed with the operating point within 0.57 %. CI reruns one leakage state or one passive-energy slew per cell and corner against the records.

A flip-flop has no transparent state, so its leakage is taken in every combination of CLK, the data pins and the stored value: 8 states for DFFHQNx2 and 32 for SDFHx1. QN always shows the stored value. Each state transient holds CLK low with D at the value to store and SE low, raises CLK, returns CLK to the state's level one gap later, and moves the data pins one gap after that. The operating point and its checks are those of the latches. The state transients step at most 2 ps at 0.70 V and 5 ps at 0.50 V (`[leakage.flip_flop]`), because at coarser steps they stopped on "timestep too small" a few to 160 ps after an input edge. The second operating point moved by at most 0.81 % (SDFHx1, 0.70 V).

A quiet transient runs for one state of each flip-flop, `!CLK & D & QN` for DFFHQNx2 and `!CLK & !D & !SE & SI & QN` for SDFHx1. It clocks the value in as the state transient does and then holds every input for 22 ms. It agreed with the operating point within 0.53 % (+0.12 % and -0.17 % for DFFHQNx2, +0.04 % and -0.53 % for SDFHx1, at 0.70 and 0.50 V), and `opvar build` repeats it against the library. No other flip-flop state has a second simulation. With CLK high a quiet transient checks nothing: with D low that of DFFHQNx2 swung between -613 and 1,990 pW within one 2 ms window at 0.70 V, while no node of the cell moved by more than 0.05 mV. Some SDFHx1 states with CLK low ran for more than 14 minutes and were stopped, so only the listed state runs. An earlier DFFHQNx2 study at a 10 ps state step ran the quiet transient on all four CLK-low states, which agreed within 0.38 % (runs leakage-DFFHQNx2_ASAP7_75t_R-tt_0p70v_25c-20261221T140426 and -tt_0p50v_25c-20261221T140932, since taken again at the finer step).

Passive energy of a flip-flop covers CLK rising and falling with D at the stored value and SE and SI low (`when` D & !QN and !D & QN, with !SE & !SI on SDFHx1), and D, SE and SI each moving away from their level and back, with CLK low and with CLK high, for both stored values. With CLK low an SE edge moves the master but not QN. The CLK edge that changes QN belongs to the CLK to QN arc. A window twice as long moved no energy by more than 0.0027 fJ.

| Cell and corner | Mean leakage (pW) | CPU-s | Run |
|---|---|---|---|
| DFFHQNx2, 0.70 V | 205.67 | 577 | leakage-DFFHQNx2_ASAP7_75t_R-tt_0p70v_25c-20261221T154656 |
| DFFHQNx2, 0.50 V | 104.87 | 535 | leakage-DFFHQNx2_ASAP7_75t_R-tt_0p50v_25c-20261221T155215 |
| SDFHx1, 0.70 V | 199.01 | 2,113 | leakage-SDFHx1_ASAP7_75t_R-tt_0p70v_25c-20261221T151040 |
| SDFHx1, 0.50 V | 101.43 | 2,104 | leakage-SDFHx1_ASAP7_75t_R-tt_0p50v_25c-20261221T152856 |

The kit's shipped library at 0.70 V lists means of 280.90 pW for DFFHQNx2 and 270.55 pW for SDFHx1, 37 % and 36 % above ours, a larger gap than the 28 % of DHLx1. `signoff` compares each state with its own ngspice runs and not with the kit.

`opvar study nominal` writes one record per table point under `results/nominal/`. CI reruns one point per table from the specification's list and holds it to the record within 1 % or 0.5 ps, and the energy within 1 % or 0.01 fJ.

## Liberty

`opvar liberty` writes one library per corner into `build/lib/`, named after the kit's SEQ library with our prefix. Units, thresholds and slew derate come from the kit's header, and the operating conditions follow its PVT naming at the corner's voltage and temperature. Cell logic is written from our own cell description (`opvar.cells`), and every figure from the records. No table is read from a shipped library. A latch gets a `latch` group (with `enable : "!CLK"` for DLLx2) and `function : "IQ"` on Q. A clock gate gets `clock_gating_integrated_cell : latch_posedge_precontrol`, because its latch is open while CLK is low and SE is ORed in before it, a `statetable ("CLK ENA SE", "IQ")` written from the same description, an internal pin IQ, `state_function : "CLK & IQ"` on GCLK, and the clock-gate attribute of each pin. A flip-flop gets an `ff (IQ,IQN)` group clocked on CLK, with `next_state : "D"` for DFFHQNx2 and `"(D & !SE) | (SI & SE)"` for SDFHx1, and `function : "IQN"` on QN.

| Group | Pin | Contents |
|---|---|---|
| `timing`, combinational and rising or falling edge | Q | delay and slew of D to Q and CLK to Q, 7 x 7 |
| `timing`, combinational, `when : "ENA | SE"` | GCLK | delay and slew of CLK to GCLK, both edges, 7 x 7 |
| `timing`, rising edge, non-unate | QN | delay and slew of CLK to QN, both edges, 7 x 7 |
| `internal_power` | Q, GCLK | internal energy of each arc, 7 x 7, under the arc's `when` |
| `timing`, setup and hold against the closing edge | D, ENA, SE, SI | 4 x 4, `rise_constraint` for the pin rising; ENA under `when : "!SE"` and SE under `when : "!ENA"`; the flip-flops against the rising edge, with the SDFHx1 conditions of the constraint section |
| `timing`, `min_pulse_width` | CLK | 4 slews, `rise_constraint` for DHLx1 (high pulse), `fall_constraint` for DLLx2, both for a clock gate and a flip-flop |
| `internal_power` with `when` | CLK, D, ENA, SE, SI | passive energy, 7 x 1 |
| `leakage_power` with `when`, `cell_leakage_power` | cell | every state (six for a latch, twelve for a clock gate, 8 for DFFHQNx2 and 32 for SDFHx1) and their mean |

The CLK to GCLK arc carries both edges in one group under the enabled condition. With ENA tied high, OpenSTA's `report_edges` lists both edges of this arc, while for the kit's library it marks the group that holds the rising edge "Disabled by constant" and keeps only a falling arc. `tests/test_liberty.py` runs this on each committed library.

The build parses each written library and compares every figure it carries with the records within 0.5 %, so an exchanged edge, a missing table or a wrong unit fails. `lib/` holds the committed copies, which `signoff` compares with the rebuilt ones.

### Against the kit's tables

Signoff's reference check compares every delay, slew and constraint entry of our 0.70 V library with the kit's table of the same arc, interpolated at the entry wherever it lies inside the kit's slews and loads. The kit ships no 0.50 V tables, so that corner is not compared. `opvar kit-reference` copies the check's CSV to `results/kit_reference/`, and `opvar report` writes `reports/tt_0p70v_25c/kit_error.md` and a histogram per cell from it. The figures below come from `signoff run signoff/opvar.toml --only reference` (signoff 1.6c, 2026-12-22 03:40 UTC) at commit 7be6464, on the library that `make lib` built there, which equals `lib/`.

| Cell | Delay entries | Delay median error (%) | Slew entries | Slew median error (%) |
|---|---|---|---|---|
| DFFHQNx2 | 84 | +5.12 | 84 | +3.59 |
| DHLx1 | 196 | +4.23 | 196 | +2.31 |
| DLLx2 | 168 | +3.62 | 168 | +2.31 |
| ICGx1 | 49 | +3.63 | 49 | +3.88 |
| ICGx3 | 42 | +2.51 | 42 | +3.34 |
| SDFHx1 | 98 | +4.92 | 98 | +3.47 |

Over the 1,274 delay and slew entries the median size of the error is 3.58 %, against signoff's limit of 25 % for plain netlists, and the report's own median agrees with the one signoff recorded. Our tables are slower than the kit's in 628 of 637 delay entries and 603 of 637 slew entries. The delay error grows at the slowest input slew (640 ps), where its median is 7.07 % against 3.3 to 4.9 % at the other slews, and the worst entries are there (DHLx1 D to Q rise +15.1 % at the first load). The constraints lie 15.6 % from the kit's at the median and are not judged, because their definitions differ and a hold near zero makes a few picoseconds a large share.

### Sigma library

The 1.8 nm sigma library, `opvar_asap7sc7p5t_SEQ_RVT_TT_0p50v_25c_sl1p8.lib`, is written by `opvar liberty` and by the stage "sigma library" of `opvar build` into the folder of the corner libraries. It holds the 0.50 V library's header and the nominal tables of every cell whose delay arcs all have sigma tables without a miss at the check points or in the ring check. Each delay timing group of such a cell carries `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` with `sigma_type : early_and_late`, on the nominal table's template and index and in ps. Rise and fall name the output edge, as in the nominal tables. The values are the filled bench sigma times the level factor of the output edge, which the driven bench at the ring's operating point gives for the ring arcs (DHLx1 0.988 rise and 1.002 fall, DLLx2 1.093 and 1.054, ICGx1 0.973 and 1.015, ICGx3 0.995 and 1.017). CLK to Q and CLK to QN keep the bench's own level, a factor of 1.

The library holds all six cells. A cell with an arc that misses a check point, the ring check or its clock bench is left out, and the writer prints every cell it leaves out with the reason. It refuses a sigma grid with a missing, non-numeric, non-finite or non-positive value, or with a shape other than the nominal table's, and names the arc, edge and position. Yosys maps the design with it too.

The stage parses the written file and fails when:

- a delay arc of a written cell lacks one of the four tables, or carries one with another sigma_type, template or index,
- a nominal figure differs from the records by more than 0.5 %, as in the corner libraries,
- an arc and edge reads back more than 0.5 % away from the records at the readback point,
- the library holds no cell.

The readback point is (160 ps, 5.76 fF), `[sigma] readback_point`, a sub-grid point where the table must equal the measured sigma. The expected figure is the standard deviation of that point's raw bench delays or slews times the level factor, computed by `recorded_sigma` without the fill code. `opvar build --profile ci` at commit 87b5e20 gave these figures from the records of the runs that the library's first line names (the study of each arc, the driven operating points and 1.8 nm ring shards of the ring arcs):

| Arc | Output edge | Delay sigma, library / records (ps) | Slew sigma, library / records (ps) |
|---|---|---|---|
| DHLx1 D to Q | rise | 3.9082 / 3.9082 | 5.7100 / 5.7100 |
| DHLx1 D to Q | fall | 3.2666 / 3.2666 | 3.0345 / 3.0344 |
| DHLx1 CLK to Q | rise | 4.6764 / 4.6764 | 5.8059 / 5.8059 |
| DHLx1 CLK to Q | fall | 3.4790 / 3.4790 | 3.0389 / 3.0389 |
| DLLx2 D to Q | rise | 2.3641 / 2.3641 | 2.0304 / 2.0304 |
| DLLx2 D to Q | fall | 2.9070 / 2.9070 | 1.2729 / 1.2729 |
| DLLx2 CLK to Q | rise | 3.1759 / 3.1759 | 1.8673 / 1.8673 |
| DLLx2 CLK to Q | fall | 3.4895 / 3.4895 | 1.2192 / 1.2192 |
| ICGx1 CLK to GCLK | rise | 3.1531 / 3.1531 | 4.6779 / 4.6779 |
| ICGx1 CLK to GCLK | fall | 2.3366 / 2.3366 | 2.6952 / 2.6952 |
| ICGx3 CLK to GCLK | rise | 1.4426 / 1.4426 | 0.9604 / 0.9604 |
| ICGx3 CLK to GCLK | fall | 1.6946 / 1.6946 | 0.5499 / 0.5499 |
| DFFHQNx2 CLK to QN | rise | 3.5529 / 3.5529 | 2.1338 / 2.1338 |
| DFFHQNx2 CLK to QN | fall | 4.2500 / 4.2499 | 1.6584 / 1.6584 |
| SDFHx1 CLK to QN | rise | 4.9884 / 4.9884 | 5.2432 / 5.2432 |
| SDFHx1 CLK to QN | fall | 4.9797 / 4.9797 | 3.2322 / 3.2322 |

Every figure agrees within the six significant digits the library is written with. At this point the two ICGx1 edges differ by 35 % in delay sigma, so an exchange fails the readback by far, although the ring check cannot tell them apart. Two planted faults hold the check. `icgx1_sigma_swapped.patch` exchanges the ICGx1 edges in the writer, which reads back a rise delay sigma of 2.3366 against 3.1531 ps (-25.9 %). `sigma_ns_as_ps.patch` writes every sigma in ns, which read back at a ratio of 0.0010 on all eight figures when the library held ICGx1 and ICGx3. `opvar liberty --sigma` needs about 3 s on one core and simulates nothing, and `signoff run --only faults` caught both.

OpenSTA 3.1.0 reads the library without a warning. In a one-stage run of ICGx1 at (160 ps, 5.76 fF), `sta_pocv_mode normal` had to be set before `read_liberty`. Set after it, OpenSTA aborted in malloc at the first `report_checks` on this library, while the corner library ran. With the mode set first and quantile 3, the early rising arrival was 107.87 ps and the late falling one 117.20 ps, which are the nominal 117.33 and 110.19 ps less and plus three times the sigma above.

### OpenSTA stage check

The stage "sigma stage check" of `opvar build` times one stage of every arc that the 1.8 nm sigma library carries, that is every `[sigma] arcs` entry whose cell the library declares. `src/opvar/stage_check.py` writes a netlist of one instance per arc under `build/sta/`, with every signal pin a port, and `sta/stage_check.tcl` times them all in one OpenSTA session at (160 ps, 5.76 fF), `[sigma] stage_point`. A clock input (CLK to GCLK, CLK to Q, CLK to QN) is timed as a propagated clock, and a latch's D to Q as data with CLK held transparent by case analysis. A clock gate has ENA at 1 and SE at 0, and SDFHx1 has SE at 0. For each output edge the script prints the mean and the late arrival less the launching clock edge. The check takes the expected sigma from `recorded_sigma`, the standard deviation of the raw bench delays at point 4_3 times the level factor, and never from the library. Late minus nominal must be three times that within 1 % (`[sigma] stage_pct`). An unparsed or missing line, an edge without a path, a non-zero exit, a time-out (`[sigma] stage_timeout_s`) and a missing library or `sta` all fail.

OpenSTA 3.1.0 on this machine turns POCV on with two Tcl variables, `set sta_pocv_mode normal` and `set sta_pocv_quantile 3`. Neither `sta -help` nor `help` at its prompt names them, because `help` lists commands only. `info commands sta::*pocv*` shows their trace procedures, and the OpenSTA release notes of 3.0.1 describe them. The default mode, `scalar`, ignores the `ocv_sigma` tables. Our runs found four things that the script works around:

- Changing `sta_pocv_mode` after `link_design` crashed OpenSTA (a segmentation fault, once "malloc(): unaligned fastbin chunk detected"), so the script sets the mode and the quantile before it reads the library.
- A path end returned by `find_timing_paths` is freed by the next search, and reading it afterwards crashed, so each figure is read at once.
- The `arrival` property of a path point is the mean, in command units (ps after `set_cmd_units -time ps`). The `arrival` method of the path is the quantile value, in seconds.
- With the CLK to GCLK arc disabled by the tied ENA (a test library with `when : "!ENA & !SE"`), `find_timing_paths` still returned a path, which starts at the cell output with no launching clock and gave 0 ps. The script accepts only a path launched by the stage clock from the input port, or from the cell output for a register, and prints "no path" otherwise.

On the kit's own SEQ library the script finds no rising path through ICGx1 with ENA tied high, and a falling one of 52.68 ps at this point, as the timed-path runs found. `tests/test_stage_check.py` runs this. OpenSTA printed no warning on the test library of that file, `tests/cases/stage/icg_sigma.lib`, whose sigma at the stage point is the ICGx1 record figure. Its stage gave late minus nominal 9.4593 ps rise and 7.0099 ps fall, against 9.4593 and 7.0098 ps from the records (0.00 %). OpenSTA keeps its figures in single precision, which moved late minus nominal by up to 0.0003 ps in these runs. On a copy of the committed 0.50 V library with made-up `ocv_sigma` tables on all 32 delay groups, every arc of `[sigma] arcs` gave both edges, with late minus nominal three times the table entry within 0.0003 ps.

On the sigma library, `opvar build --profile ci` at commit 87b5e20 gave these figures at (160 ps, 5.76 fF), from the records that the library's first line names:

| Arc | Output edge | Nominal (ps) | Late (ps) | Late - nominal (ps) | 3 sigma from the records (ps) | Error (%) |
|---|---|---|---|---|---|---|
| DHLx1 D to Q | rise | 143.7880 | 155.5127 | 11.7247 | 11.7247 | +0.00 |
| DHLx1 D to Q | fall | 144.2600 | 154.0599 | 9.7999 | 9.7999 | -0.00 |
| DLLx2 D to Q | rise | 130.0960 | 137.1884 | 7.0924 | 7.0924 | -0.00 |
| DLLx2 D to Q | fall | 139.0990 | 147.8201 | 8.7211 | 8.7211 | -0.00 |
| ICGx1 CLK to GCLK | rise | 117.3260 | 126.7853 | 9.4593 | 9.4593 | -0.00 |
| ICGx1 CLK to GCLK | fall | 110.1899 | 117.2000 | 7.0101 | 7.0098 | +0.00 |
| ICGx3 CLK to GCLK | rise | 101.2990 | 105.6269 | 4.3279 | 4.3279 | +0.00 |
| ICGx3 CLK to GCLK | fall | 101.8511 | 106.9349 | 5.0838 | 5.0839 | -0.00 |
| DHLx1 CLK to Q | rise | 183.2900 | 197.3191 | 14.0291 | 14.0291 | -0.00 |
| DHLx1 CLK to Q | fall | 170.8730 | 181.3099 | 10.4369 | 10.4369 | +0.00 |
| DLLx2 CLK to Q | rise | 153.5352 | 163.0624 | 9.5272 | 9.5277 | -0.01 |
| DLLx2 CLK to Q | fall | 186.7861 | 197.2546 | 10.4685 | 10.4684 | +0.00 |
| DFFHQNx2 CLK to QN | rise | 213.2390 | 223.8977 | 10.6587 | 10.6587 | +0.00 |
| DFFHQNx2 CLK to QN | fall | 233.0470 | 245.7969 | 12.7499 | 12.7498 | +0.00 |
| SDFHx1 CLK to QN | rise | 223.8010 | 238.7661 | 14.9651 | 14.9651 | -0.00 |
| SDFHx1 CLK to QN | fall | 226.6450 | 241.5841 | 14.9391 | 14.9391 | -0.00 |

## Yosys

`yosys/latch_pipe.sv` has a four-bit positive latch, a four-bit negative latch, a four-bit rising-edge register and an eight-bit register bank that loads only while `load` is high. `opvar yosys` maps it onto every written library. `clockgate -liberty` first takes the bank's enable into a clock gate of the library, with its test pin tied low. `dfflibmap -map-only` then maps the registers onto DFFHQNx2 and the latches onto DHLx1 and DLLx2, and Yosys adds an inverter on each QN. ABC maps that inverter and the logic onto the kit's SIMPLE and INVBUF libraries. Each library gives 12 DFFHQNx2, 12 INVx1, 4 DHLx1, 4 DLLx2 and one ICGx1.

Every register bit must come from the QN of its own DFFHQNx2 through an odd number of inverters (at most three cells), clocked by `clk` or, for the bank, by the GCLK of that ICGx1. No path may lead from the bank back to its own data, which would be an enable multiplexer left in place, and no latch pair may stand in for a register. Every written library must carry DFFHQNx2, and one that lacks it fails. The mapping needs exact matches, because the `dfflegalize` inside `dfflibmap` ignores the selection and would turn a missing DLLx2 into DHLx1 with an inverter on its enable, which hides the missing cell. `clockgate` picks ICGx1 over ICGx3 because both have one test pin and ICGx1 has the smaller area (0.262 against 0.292 um^2). A library without a clock gate leaves the multiplexer in place and fails the check. ABC must read SIMPLE before INVBUF, because it refuses a library of inverters and buffers alone and then crashes without an inverter.

A library without a flip-flop, such as the test library of `tests/test_synth.py` with DFFHQNx2 removed, gets each register as a master latch open while CLK is low and a slave latch open while it is high (`yosys/dff_latch_pair.v`), and the same checks then require latch pairs.

SDFHx1 is not mapped. `dfflibmap` in Yosys 0.69 skips a cell whose next_state is a multiplexer of D and SI: `dfflibmap -info` on a library holding SDFHx1 prints "Inference failed on expression '(D & !SE) | (SI & SE)' in next_state attribute of cell 'SDFHx1_ASAP7_75t_R' because it does not contain ff output 'IQ' - skipping", and `test_dfflibmap_skips_the_scan_flip_flop` runs this in CI. A register written as `q <= se ? si : d` maps onto DFFHQNx2 with the multiplexer left in logic. `extract` against SDFHx1 as `read_liberty` models it found no match. The design therefore has no scan path.

## Parts not built yet

These rules are fixed now so that the parts follow them when they are built. Each stands on `signoff/pending` until then.

- The timed paths keep their 10 % bound against mu - 3 sigma and mu + 3 sigma, and half of OpenSTA's late-minus-early spread must also match the chain's 3 sigma within 25 % at both depths. Without that a missing or doubled sigma passes the 10 % bound.

## Cost

`opvar benchmark` runs the same samples on the deck with the old stop (twice the three laps) and on the trimmed deck, all eight side by side on eight workers, so that both see the same load (run bench-20261220T183252-13396, `reports/tt_0p50v_25c/ring_cost.md`):

| Ring sample | Old deck (CPU-s) | Trimmed deck (CPU-s) | Largest delay change (ps) |
|---|---|---|---|
| REF, sigma 0, sample 0 | 38.6 | 26.5 | 0.0000 |
| REF, 3.6 nm, sample 1 | 38.6 | 23.2 | 0.0000 |
| DHLx1, sigma 0, sample 0 | 270.9 | 184.5 | 0.0000 |
| DHLx1, 3.6 nm, sample 1 | 270.3 | 176.2 | 0.0000 |

The trim saves 31 to 40 %. CPU time on a loaded machine varies by about 20 % from run to run, so only figures from one side-by-side run are compared. The records of the first slice (sigma 0, the DHLx1 shard at 1.8 nm, the step-halving shards) were made on the old deck and are reproduced by the CI reruns on the trimmed one.

We also tried shorter held phases (t1 of 1 d instead of 2 d, t2 - t1 of 5 d or 4 d instead of 6 d) and integration options (`reltol=5e-3`, `abstol=1e-9`, `method=gear`) on the same four samples, in a work copy whose records were not kept. None was taken:

- The maximum step fixes the time points almost everywhere, and device evaluation takes most of the time, so the counted Newton iterations fell by 1 to 6 % at most, which is less than the run-to-run spread of the CPU time.
- `method=gear` moved DHLx1 delays by 0.58 ps, beyond the 0.43 ps rerun tolerance.
- The shorter held phases saved 1 to 3.4 % of the iterations. Phase 1 alone costs 2.0 % of a REF sample and 1.3 % of a DHLx1 sample, and the enable latches of the clock gates will need it.

| Item | Figure | Run |
|---|---|---|
| REF ring sample, trimmed deck, 1.8 and 3.6 nm | 20 to 23 CPU-s | ring-20261220T181936-11935, -11938, ring-20261220T182135-12173 |
| DHLx1 ring sample, trimmed deck, 3.6 nm | 166 to 173 CPU-s | ring-20261220T175542-9689, ring-20261220T182634-12962 |
| DHLx1 ring sample, old deck | 250 to 258 CPU-s | ring-20261220T143700-11336 and -11339 |
| settings run to the long stop | 0 of 550 | every shard on the trimmed deck |
| peak ngspice memory per worker | 37 MB | every ring shard |
| run folder before deletion | under 65 kB | every ring shard |
| DLLx2 ring sample, sigma 0 and 1.8 nm | 198 and 206 CPU-s | ring-20261220T192703-21180, -21182 |
| ICGx1 ring sample, sigma 0 and 1.8 nm (mean of ten, 259 to 300) | 298 and 275 CPU-s | ring-20261220T225021-17079, ring-20261220T230240-19284 |
| ICGx3 ring sample, sigma 0 and 1.8 nm (mean of ten, 257 to 347) | 345 and 315 CPU-s | ring-20261220T225021-17081, ring-20261220T230240-19285 |
| ICG step-halving sample, half step | 507 (ICGx1) and 608 (ICGx3) CPU-s | ring-20261220T225021-17080, -17082 |

The clock-gate ring samples ran while nine to ten processes shared the eight cores, so their CPU times may stand up to about 20 % above those of an idle machine.

The DUT-only shards and the switch shard ran together, with 16 to 18 ngspice processes on the eight cores for most of the run, so their CPU times stand above those of an idle machine too (ICGx1 321 CPU-s here against 275 for the `all` shard on a machine less loaded).

| Shard | Samples | CPU-s per sample (mean, range) | Run |
|---|---|---|---|
| DHLx1, 1.8 nm | 10 | 203 (199 to 209) | ring-20261221T051648-8246 |
| DHLx1, 3.6 nm | 10 | 204 (201 to 207) | ring-20261221T051648-8254 |
| DLLx2, 1.8 nm | 10 | 238 (231 to 241) | ring-20261221T051648-8247 |
| DLLx2, 3.6 nm | 10 | 237 (231 to 242) | ring-20261221T051648-8252 |
| ICGx1, 1.8 nm | 10 | 321 (310 to 330) | ring-20261221T051009-7006 |
| ICGx1, 3.6 nm | 10 | 323 (306 to 339) | ring-20261221T051009-7014 |
| ICGx3, 1.8 nm | 10 | 367 (334 to 379) | ring-20261221T051009-7005 |
| ICGx3, 3.6 nm | 10 | 368 (335 to 385) | ring-20261221T051009-7009 |
| DHLx1, 1.8 nm switches | 10 | 204 (199 to 207) | ring-20261221T051648-8253 |

The runs that took the four 1.8 nm shards to 100 samples used the local pool. DHLx1 ran alone on seven workers pinned to seven cores, while REF ran on one worker on the eighth core beside the tests of this work. DLLx2 began on the seven cores and shared the machine with the switch shard's eight workers from its 43rd sample on, 15 ngspice processes on eight cores.

| Shard | Samples in the run | CPU-s per sample (mean, range) | Run |
|---|---|---|---|
| REF, 1.8 nm | 100 | 25.8 (20 to 30) | ring-20261221T083456-18513 |
| DHLx1, 1.8 nm | 90 | 171.5 (152 to 183) | ring-20261221T083406-17196 |
| DLLx2, 1.8 nm | 90 | 215.0 (199 to 226) | ring-20261221T091206-21679 |
| DHLx1, 1.8 nm switches | 90 | 185.8 (167 to 197) | ring-20261221T092924-21951 |

The four shards took 15.0 CPU-h for their 370 new samples and ran in 2 hours of wall time.

The clock-gate shards at 1.8 nm ran whole on the local pool, ICGx1 on three workers and ICGx3 on four, beside one worker of the flip-flop benches for their first quarter hour, the tests and half-step runs of this work and, for 25 minutes, a CI run pinned to two cores. So eight to ten processes shared the eight cores.

| Shard | Samples in the run | CPU-s per sample (mean, range) | Run |
|---|---|---|---|
| ICGx1, 1.8 nm | 100 | 135.7 (100 to 199) | ring-20261221T204100-6490 |
| ICGx3, 1.8 nm | 100 | 163.7 (114 to 234) | ring-20261221T204100-6489 |

They took 8.3 CPU-h and ran in 72 (ICGx3) and 80 minutes (ICGx1) of wall time, against the 14 CPU-h the plan gave for them. A sample costs about half of what the ten-sample shards cost under 16 to 18 processes (321 and 367 CPU-s).

The nominal models of each latch and corner cost, in CPU-s of ngspice (delay, slew, energy and capacitance tables with their energy measured in the same sessions, then constraints, then leakage and passive energy):

| Cell and corner | Tables | Constraints | Leakage | Total | Table run (the constraint and leakage runs are listed above) |
|---|---|---|---|---|---|
| DHLx1, 0.70 V | 509 | 1,790 | 143 | 2,442 | nominal-DHLx1_ASAP7_75t_R-tt_0p70v_25c-20261220T194325 |
| DHLx1, 0.50 V | 642 | 2,153 | 154 | 2,949 | nominal-DHLx1_ASAP7_75t_R-tt_0p50v_25c-20261220T194325 |
| DLLx2, 0.70 V | 628 | 2,578 | 143 | 3,349 | nominal-DLLx2_ASAP7_75t_R-tt_0p70v_25c-20261220T192850 |
| DLLx2, 0.50 V | 1,983 | 3,119 | 136 | 5,238 | nominal-DLLx2_ASAP7_75t_R-tt_0p50v_25c-20261220T193534 |

The two latches at both corners took 13,978 CPU-s, about 3.9 CPU-h, against the 10 CPU-h the architecture gives for all six cells. The latch constraint runs ran four records at a time with two workers each, eight ngspice processes on the eight cores.

The clock gates, in the same order (the leakage runs are listed above):

| Cell and corner | Tables | Constraints | Leakage | Total | Table run | Constraint run |
|---|---|---|---|---|---|---|
| ICGx1, 0.70 V | 539 | 2,353 | 1,060 | 3,952 | nominal-ICGx1_ASAP7_75t_R-tt_0p70v_25c-20261220T225947 | constraint-ICGx1_ASAP7_75t_R-tt_0p70v_25c-20261223T070024 |
| ICGx1, 0.50 V | 672 | 2,264 | 1,086 | 4,022 | nominal-ICGx1_ASAP7_75t_R-tt_0p50v_25c-20261220T231049 | constraint-ICGx1_ASAP7_75t_R-tt_0p50v_25c-20261223T081508 |
| ICGx3, 0.70 V | 480 | 2,569 | 1,433 | 4,482 | nominal-ICGx3_ASAP7_75t_R-tt_0p70v_25c-20261220T232402 | constraint-ICGx3_ASAP7_75t_R-tt_0p70v_25c-20261223T070024 |
| ICGx3, 0.50 V | 581 | 2,563 | 1,549 | 4,693 | nominal-ICGx3_ASAP7_75t_R-tt_0p50v_25c-20261220T233205 | constraint-ICGx3_ASAP7_75t_R-tt_0p50v_25c-20261223T081508 |

At 0.70 V the constraint figures count ENA_setup_fall and SE_setup_fall of the rerun (runs ending in `-rerun`) in place of the first ones.

The flip-flops, in the same order:

| Cell and corner | Tables | Constraints | Table run | Constraint run |
|---|---|---|---|---|
| DFFHQNx2, 0.70 V | 603 | 1,816 | nominal-DFFHQNx2_ASAP7_75t_R-tt_0p70v_25c-20261221T132817 | constraint-DFFHQNx2_ASAP7_75t_R-tt_0p70v_25c-20261223T070026 |
| DFFHQNx2, 0.50 V | 770 | 2,055 | nominal-DFFHQNx2_ASAP7_75t_R-tt_0p50v_25c-20261221T132817 | constraint-DFFHQNx2_ASAP7_75t_R-tt_0p50v_25c-20261223T070025 |
| SDFHx1, 0.70 V | 840 | 5,161 | nominal-SDFHx1_ASAP7_75t_R-tt_0p70v_25c-20261221T132817 | constraint-SDFHx1_ASAP7_75t_R-tt_0p70v_25c-20261223T081508 |
| SDFHx1, 0.50 V | 1,053 | 6,095 | nominal-SDFHx1_ASAP7_75t_R-tt_0p50v_25c-20261221T132817 | constraint-SDFHx1_ASAP7_75t_R-tt_0p50v_25c-20261223T081508 |

The constraint runs of the clock gates and flip-flops shared the eight cores with up to 98 ngspice processes at a time, so these CPU times stand above those of an idle machine. Every point runs under the moved and settled histories, a latch's setup and hold under the transparent one as well, and the settled and transparent ones add a reference transient to the first session of each search that needs one. An SDFHx1 constraint table costs 378 to 487 CPU-s, about half a latch's whole set at the same corner, because every trial clocks in the old value and the moved history holds a reference capture. The constraint tables of the two flip-flops took 4.2 CPU-h, so the nominal models of the six cells, without the flip-flop leakage, come to about 14 CPU-h against the 10 CPU-h of the architecture's budget.

The falling CLK to GCLK table costs about twice the rising one, because CLK stays high for the tail before each measured fall. The clock-gate leakage costs seven to ten times that of a latch, because of the 20 ns pin-energy windows. DLLx2 at 0.50 V is the outlier for the Newton iterations noted under "Nominal models".

A DHLx1 sample on the trimmed deck is within the first estimate of 100 to 175 CPU-s, although the dropped launch lap adds a third period to every setting.

### CI

`.ci/run` was timed on clean clones with an empty HOME and no study or other run beside it, at d8b9630, the commit that put all six cells in the sigma library with the clock benches, separate decks and half step behind CLK to Q and CLK to QN. Both runs were green, and both `signoff run signoff/opvar.toml` and `signoff run signoff/opvar_sl1p8.toml` ended in SIGNOFF PASS.

| Cores | `make test` | Pytest | Reruns (ring beside nominal, constraint and leakage) | Sigma library and stage check | Second simulations | Flip-flop and latch bench | Sigma benches | `signoff run`, both configurations (planted faults) |
|---|---|---|---|---|---|---|---|---|
| 2, `taskset -c 0,1` | 1,191 s | 96 s (1,191 tests) | 631 s | 3 s | 93 s | 81 s | 28 s | about 250 s (118 s) |
| 2, `taskset -c 0,1`, at 2bda605 | 1,125 s | 97 s (1,437 tests) | 587 s | 1 s | 104 s | 68 s | 22 s | about 235 s (125 s) |
| 8 | 656 s | 100 s | 226 s | 2 s | 92 s | 26 s | 12 s | about 195 s (115 s) |
| 2, `taskset -c 0,1`, at 3d5637b, on a slower machine | 2,666 s | 220 s (1,437 tests) | 1,337 s | 6 s | 271 s | 190 s | 60 s | about 580 s (285 s) |
| 2, `taskset -c 0,1`, at 7c51e19, on the same machine | 2,952 s | 252 s (1,460 tests) | 1,603 s | 7 s | 282 s | 174 s | 57 s | about 575 s (284 s) |
| 8, at b3f7dd7, on the same machine | 1,760 s | 234 s (1,460 tests) | 679 s | 7 s | 282 s | 60 s | 30 s | about 465 s (304 s) |

The second row is a run at 2bda605, where every constraint point runs under both input histories in the constraint reruns and the confirmations, on a clean clone with an empty HOME and no study running beside it (a six-second test run and a script that read the bench waves ran on the other cores for a moment); it was green and both configurations ended in SIGNOFF PASS. The stage figures come from the seconds each stage line of `opvar build` gives. The budget is 60 minutes on two cores and 20 on eight, so both are met. With six cells the sigma library's signoff configuration judges 173 arcs items in 28 s on two cores, against 55 items before. The sigma benches stage now reruns eight sigma points and four half-step samples. At 4e95a9f, with ICGx1 and ICGx3 alone in the sigma library, the same runs took 1,236 s on two cores and 790 s on eight; run-to-run spread on this machine is about 15 %.

The last two rows were taken one after the other on 2026-12-23, each on a clean clone with an empty HOME and nothing else running, on a machine where pytest alone took 2.3 times as long as in the first rows; both were green and both configurations ended in SIGNOFF PASS. They differ in the transparent history of the latch setups and holds, which the constraint reruns and the confirmations of 7c51e19 run: 286 s more for `make test`, 266 s of them in the reruns. On that machine `make test` stays under the 60 minutes of the two-core budget, by 11 minutes, but the eight-core run at b3f7dd7, green with SIGNOFF PASS in both configurations, took 29 minutes against the 20 of the eight-core budget; 3d5637b was not timed on eight cores there.

Earlier figures came from other sessions: 1,723 s on eight cores (4f7319d) and 2,856 s on two (889b2cb). A clean clone of 2d35a7b took 784 s on eight cores on the machine that later gave 544 s at fa983b8, where the ring reruns first ran beside the three lists of nominal, constraint and leakage points instead of before them. The half-step rerun adds about 20 s on eight cores.

The build reruns one sigma-0 sample of each ring type and one sampled rerun of each in the frame that feeds the products, which is sample 57 of the 100-sample shards of REF, DHLx1, DLLx2, ICGx1 and ICGx3 at 1.8 nm. It also reruns one sample each of the `all` frame (DHLx1 at 1.8 nm, sample 1), the `switches` frame (sample 57) and the independent SW draws (REF at 3.6 nm, sample 1), 13 in all. The clock-gate samples 57 replaced sample 0 of ICGx1 at 1.8 nm and sample 0 of ICGx3 at 3.6 nm, so the count stayed at 13. The flip-flop bench reruns the sigma-0 sample and samples 0 and 57 at 1.8 nm of each flip-flop, and its half-step rerun adds 20 samples (119 to 121 CPU-s). The sigma stage reruns sample 57 of each arc's 1.8 nm study at one point (the operating point of DHLx1 D to Q, (320 ps, 23.04 fF) of DLLx2 D to Q, (20 ps, 1.44 fF) of ICGx1, (640 ps, 46.08 fF) of ICGx3, (10 ps, 46.08 fF) of DHLx1 CLK to Q, (640 ps, 0.72 fF) of DLLx2 CLK to Q, (80 ps, 11.52 fF) of DFFHQNx2 and (320 ps, 23.04 fF) of SDFHx1), 22.9 CPU-s in all on eight cores, and sample 0 of each half-step shard at half step (17.6 CPU-s). It reads every other sigma figure from the records. The bench stage reruns the latches' sigma-0 sample and sample 57 as well. `signoff run signoff/opvar.toml` then judges six cells at two corners (343 arcs items), and `signoff/opvar_sl1p8.toml` the six cells of the sigma library (173 arcs items).
