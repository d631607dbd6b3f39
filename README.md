# Opvar

Opvar measures the delay and the delay mismatch of ASAP7 clock-path cells (latches, clock gates and flip-flops of the R flavour) at low supply with ngspice, and turns them into Liberty models, POCV sigmas and AOCV depth derates. Every number comes from our own ngspice runs of the kit's R-flavour SPICE netlists with the kit's BSIM-CMG models.

The delay of a cell in place is taken from a reconfigurable ring of 11 delay elements, after the ring-oscillator method of "Investigation of Single Cell Delay and Delay Mismatch in Ring Oscillator Based Test Structure" (section 2). Each element holds the cell under test and an INVx1, and the 11 five-element rings that the switches select give 66 equations in the 22 rise and fall delays. The flip-flops cannot sit in a ring, so their clock-to-Q delay comes from a direct bench driven through an INVx1 and loaded by four. Nominal timing tables come from straight-ramp benches of the same prepared netlists. The method, the records and what is measured so far are described in `doc/method.md`.

## Set-up

On a fresh machine of this kind (ngspice 45, OpenSTA, Yosys, the ASAP7 kit in `$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME`), two commands do everything:

```
make lib     # installs, checks the kit names, reruns the listed points against the records, writes the Liberty from the records
make test    # installs, runs every test, the build and `signoff run` whole, then prints signoff/pending
```

`make lib` leaves one library per corner in `build/lib/`, and beside the 0.50 V one the 1.8 nm sigma library, which holds the cells whose every delay arc has sigma tables. The committed copies in `lib/` must equal them.

## Sign-off

The project needs the machine's `signoff` command. `make test` runs `signoff run signoff/opvar.toml` with every check and the planted faults on the corner libraries, and `signoff run signoff/opvar_sl1p8.toml` on the 1.8 nm sigma library, which holds fewer cells and so has a configuration of its own. Only a last line of `SIGNOFF PASS` from each is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of unmet figures and of parts not yet built. No release is cut while it holds a row. `signoff/opvar.limits.toml` is the specification's locked part and is never edited here.

## Commands

| Command | What it does |
|---|---|
| `opvar kit` | confirms every cell name in the SPICE netlist, the schematic netlist and its family's Liberty, and every pin the specification names among its ports, and prepares the netlists into `build/kit/` |
| `opvar ring sample` | runs one ring sample and prints its derived and direct delays |
| `opvar ring uniformity --rerun` | resimulates the sigma-0 ring and names any element away from the ring median |
| `opvar ring gates`, `opvar ring rerun` | the ring gates on the committed records, and the ci profile's ring samples rerun against them |
| `opvar study ring` | runs a shard of ring samples and appends each row to its record under `results/ring/`; a cell ring varies its DUTs alone, and the variants `all` and `switches` vary every device or the switches alone |
| `opvar study ring --scheduler ADDRESS` | the same, with the samples run by the workers of a Dask distributed scheduler; rows are still written here in sample order |
| `opvar study nominal` | runs the delay, slew, energy and pin-capacitance tables of a cell and corner into `results/nominal/` |
| `opvar study constraint` | runs the setup, hold and minimum pulse width tables of a latch, clock gate or flip-flop and corner into `results/constraint/`, each point the worst of its input histories (moved and settled, and for a latch's setup and hold transparent as well), whose own tables are recorded beside it; with `--tables` and `--reason` it runs some tables of a committed record again and notes why in its manifest |
| `opvar study leakage` | runs the leakage of every state and the passive pin energy of a latch, clock gate or flip-flop and corner into `results/leakage/` |
| `opvar study bench` | runs a shard of the flip-flop or latch clock-to-Q bench into `results/bench/` |
| `opvar bench sample`, `opvar bench check` | one bench sample with its figures; the flip-flops' data-lead check, the reruns, the clock-to-Q check of flip-flops and latches against the written library and the half-step rerun |
| `opvar bench halfstep` | runs samples 0 to 9 of each varied flip-flop shard again at half the maximum step and compares their mean and sigma per QN edge with `reports/tt_0p50v_25c/bench.md` (`--report` takes another copy) |
| `opvar study operating` | runs a ring cell's sigma-0 ring with a probe on element 0 and writes the DUT's in-ring input slew, load up to the delay threshold and delay to `results/sigma/CELL/CORNER/operating_point.json` |
| `opvar study sigma` | runs a shard of the sigma bench of one delay arc (`CELL/ARC/CORNER/sSIGMA`, with `-pilot` for the whole grid) into `results/sigma/`; each sample is one ngspice session over the shard's points |
| `opvar sigma half-step` | runs samples 0 to 9 of one sigma shard per arc kind again at half the maximum step into `results/sigma/half_step/` and compares each edge's delay mean and sigma with the study record (`--check` compares alone, `--rerun` reruns sample 0 against the half-step record) |
| `opvar study ring --restamp` | reruns the last valid sample of a ring record taken under an older input hash and, when it reproduces within the CI rerun tolerance, gives the record the current hash so that it can resume |
| `opvar nominal` | reruns the ci profile's nominal points against the records |
| `opvar yosys` | maps the small design of `yosys/` onto every library in `build/lib/` and checks that it uses both latches, that its registers are DFFHQNx2 and that `clockgate` puts its enabled register bank behind ICGx1; a sigma library gives the clock gate and its corner library the rest |
| `opvar liberty` | writes the Liberty of each corner and the sigma library from the records and reads every figure back; `--sigma` writes and checks the sigma library alone |
| `opvar build --profile ci` | kit check, reruns against the records, Liberty, the sigma library with its table and readback checks, the OpenSTA stage check, second simulations, Yosys mapping, the sigma benches' gates, the ring gates and the pending-list check |
| `opvar report` | writes the short reports under `reports/` from the records, and `reports/tt_0p70v_25c/kit_error.md` from the committed copy of signoff's reference CSV |
| `opvar kit-reference` | copies signoff's reference CSV of the 0.70 V corner from `build/signoff/opvar/` to `results/kit_reference/`, with a `source.txt` naming the run, its commit and the library it read; it refuses a tree with uncommitted changes and a library other than the one built now |
| `opvar benchmark` | runs the specification's ring samples on the old and the new deck side by side and writes `reports/tt_0p50v_25c/ring_cost.md` (not part of CI) |

The specification, with every corner, cell, limit and seed, is `spec/asap7_seq.toml`. Every command checks its arguments against it before it simulates or writes anything. A cell, corner, sigma level, variant, table or profile that the specification does not hold, a negative sigma, a sample count below 1, a sample index or worker count out of range, a missing file to read and a specification file that is missing or does not parse are refused in one line that names the argument and what the specification allows, with exit status 2.

## Timing with the sigma library

The 1.8 nm sigma library (`opvar_asap7sc7p5t_SEQ_RVT_TT_0p50v_25c_sl1p8.lib`) holds the 0.50 V nominal tables and, on every delay arc of its cells, `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` on the nominal index. An entry is one standard deviation, in ps, of the cell's delay or output slew for that output edge, input slew and load, from local variation of the gate length of each of the cell's own transistors, drawn independently with a standard deviation of 1.8 nm. Drivers and loads are held at their drawn lengths, because along a path OpenSTA adds each cell's own sigma. The `sigma_type` is `early_and_late`, so the same sigma widens the early and the late side.

OpenSTA 3.1.0 ignores the tables until POCV is turned on with `sta_pocv_mode normal`. `sta_pocv_quantile` sets how many sigmas the late arrival lies above the mean and the early one below it. Set both before anything is read, because OpenSTA on this machine crashed when the mode changed after a design was linked. One stage of ICGx1, clocked through CLK with the gate enabled (`stage.v` holds one ICGx1 instance whose pins are ports of the top module, as the netlists the build writes under `build/sta/`):

```
set sta_pocv_mode normal
set sta_pocv_quantile 3
read_liberty build/lib/opvar_asap7sc7p5t_SEQ_RVT_TT_0p50v_25c_sl1p8.lib
read_verilog stage.v
link_design stage
create_clock -name clock -period 10000 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition 160 [get_ports CLK]
set_load 5.76 [get_ports GCLK]
set_case_analysis 1 [get_ports ENA]
set_case_analysis 0 [get_ports SE]
report_checks -unconstrained -path_delay min_max -fields variation
```

`-fields variation` adds each stage's sigma to the path report, and `report_arrival -report_variance` gives the mean and sigma at a pin. Along a path OpenSTA adds the variances, so the sigma of a path of equal stages grows with the square root of its depth. The CLK to GCLK arc carries both edges under `when : "ENA | SE"`, so a clock gate with ENA tied high passes both CLK edges, which the kit's own ICGx1 does not (only its falling edge gets through).

The stage "sigma stage check" of `opvar build` runs `sta/stage_check.tcl` on a one-stage netlist of every arc the sigma library carries, at (160 ps, 5.76 fF) (`[sigma] stage_point`). For both output edges the late minus the nominal arrival must be three times the sigma computed from the raw records, within 1 % (`[sigma] stage_pct`). This shows that OpenSTA takes the tables as a sigma and not as a derate. The check fails when the library, OpenSTA or any of its lines is missing or cannot be read.

## Running a study on more machines

A ring shard takes hours of CPU, so `opvar study ring` can send its samples to a Dask distributed scheduler (the `distributed` package, version 2026.11.0, installed by `make install`). Every worker machine needs this repository at the same commit with `make install` and `opvar kit` run, and the same ngspice and OSDI model, which the client checks before it sends a sample. Each worker must run one task at a time, because a row's CPU seconds come from the worker process's children:

```
build/venv/bin/dask scheduler                                   # on one machine
build/venv/bin/dask worker tcp://HOST:8786 --nworkers 8 --nthreads 1   # on every machine, from the repository
build/venv/bin/opvar study ring --shard DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8 --samples 100 --scheduler tcp://HOST:8786
```

Each worker runs its samples in its own `build/runs/` folder with one ngspice thread, as the local pool does. When a worker dies, the scheduler gives its sample to another worker, up to its `distributed.scheduler.allowed-failures` (3 by default). After that the client records the samples before it in order and stops, and the shard resumes from that sample on the next run. Nothing is recorded for a sample whose worker died.
