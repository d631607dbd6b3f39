# Method notes

Opvar takes the delay of a cell in place from a reconfigurable ring, and its nominal timing tables from straight-ramp benches of the same prepared netlist. Both run the kit's R-flavour SPICE netlist with its parasitics and the kit's BSIM-CMG models (TT) in ngspice 45. This slice covers the reference ring (INVx1), DHLx1 in the ring at 0.50 V, and the nominal DHLx1 models at 0.70 V and 0.50 V. Every figure below names the run that made it. The runs are listed in the manifests under `results/`.

## Operating points

| Corner | VDD | Temperature | Slew index (ps) | Load index (fF) | Use |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.70 V | 25 C | 5 to 320 | 0.72 to 46.08 | nominal models, compared with the kit's shipped tables |
| tt_0p50v_25c | 0.50 V | 25 C | 10 to 640 | 0.72 to 46.08 | rings and nominal models |

## Kit preparation

`opvar kit` looks up every cell of the specification in the SPICE netlist, the schematic netlist and the shipped Liberty of its own family (SEQ, or INVBUF for INVx1). A missing name is listed with the file it is missing from, and the command exits non-zero. Port order is read from the `.subckt` line of the SPICE netlist only, because the schematic netlist orders the ports differently (DHLx1 is VSS VDD CLK D Q in one and CLK D Q VDD VSS in the other).

The cell and its parasitic subcircuits are copied into `build/kit/`. Device lines become `N` instances because OSDI devices need that prefix, W is dropped because BSIM-CMG takes NFIN, and each L becomes the subcircuit parameter `l<i>` (netlist order) with the drawn length as its default. `tests/test_kit.py` shows that INVx1 and DHLx1 prepared this way give the same delays as the cells prepared without the parameters.

## The ring

The ring has 11 elements and selects five at a time. Element k holds the cell under test with its held pins tied (DHLx1 CLK at VDD), followed by INVx1, so every element inverts. In the reference ring the element is INVx1 alone.

| Node or device | Connection |
|---|---|
| `in_k`, `q_k`, `out_k` | DUT input, DUT output, inverter output |
| S_k | transmission gate from out_k to in_(k+1), NFIN 2, L 20 nm |
| SW_k | transmission gate from out_(k+4) to in_k |
| start switch | ideal switch from in_k to VSS, 100 ohm on, 1 Tohm off |

Setting s closes S_s to S_(s+3) and SW_s. The switches that are off stay attached, so every input and output carries two switches in every setting. Elements outside the selected ring keep their start switch closed, so they stay static.

Each setting starts from a held state. All inputs are held low up to t1 = 2 d, then only the ring's first input up to t2 = t1 + 6 d, and one edge circulates after that (d is the nominal element delay of the specification: 26.5 ps for REF and 76.5 ps for DHLx1 at 0.50 V). The transient uses `uic` and KLU, saves only the element nodes, destroys each plot after its measurements and writes no raw file. All 11 settings of a sample run in one ngspice session with one thread.

Windows are counted in rising crossings of the first ring input after t2. The lap that starts on the released input is not a propagated edge and ran 0.05 to 0.1 % short, which failed the settling check on good rings, so that lap is dropped (`launch_periods`). The next lap is the skipped period and the one after it the measured period. The stop time allows twice the expected length of these three laps.

Each setting is checked twice. The sum of the direct element delays, rise plus fall, must equal the period within 1 %, which rejects a harmonic mode. The skipped and measured periods must agree within 0.1 %, which rejects a ring that has not settled. A ring that does not oscillate or fails either check is a circuit outcome. It is counted and left out of every statistic. An ngspice error, an unparsed line or a missing measurement that the deck must always give is a tool failure and stops the shard.

The maximum time step is d / 20 (4 ps for DHLx1, 1.3 ps for REF). At the corner's 4 ps step the REF settling error was 0.13 %.

### Solve

With r_e and f_e the delays of element e for a rising and a falling input, each setting gives its period, the sum of r + f over its five elements, and a high time at each of its five inputs, r + f + r + f + r from that input on. The 11 periods and 55 high times give 66 equations in 22 unknowns, solved by least squares. The rank must be 22 in every solve, and the RMS and largest residual are recorded per sample. The period-only solve of section 2.2 of "Investigation of Single Cell Delay and Delay Mismatch in Ring Oscillator Based Test Structure" is recorded beside it.

In setting s the last element drives the first input through SW_s instead of its own S switch, while the solve gives each element one delay. Both switches leaving out_k (S_k and SW_(k-4)) therefore take the length draws of S_k. With independent draws, three samples at 3.6 nm gave a worst error of +3.95 ps on REF and +3.15 ps on DHLx1. With shared draws the same samples gave -1.97 and -1.59 ps (shards `s3p6` and `s3p6-swindep`).

### Gates

| Gate | Limit | Records |
|---|---|---|
| derived against the mean direct delay of the element over its five settings, worst over samples, elements and edges | 5 % or 2 ps, whichever is larger | sigma 0 of REF and DHLx1, DHLx1 at 1.8 nm |
| sigma of the derived delays against sigma of the direct delays, per edge, pooled over elements and samples | 10 % or 0.2 ps, whichever is larger | DHLx1 at 1.8 nm |
| uniformity at sigma 0, every derived delay against the ring median | 0.5 % or 0.3 ps, whichever is larger | sigma 0 of REF and DHLx1 |
| rank of every solve | 22 | every record |
| step halving, worst change of a derived delay | 0.2 ps | the `step0p5` shards |

The sigma gate is pooled as the cell statistics are. With ten samples a per-element sigma has a standard error of about 22 %, so the per-element ratios (0.98 to 1.45 at 1.8 nm) are reported and not gated.

`opvar ring uniformity --rerun` resimulates the sigma-0 ring and names each element outside the uniformity limit as `element K`. The planted fault `tests/faults/element4_length.patch` doubles one data-path length in element 4 and is caught by it.

## Sampling

Each length is L = L0 + sigma_L z. The standard normal z comes from numpy's PCG64, seeded by a SeedSequence of the specification's seed and the key (sample, element, role, device), with the roles DUT, INV, S, SW, DRIVER and LOAD. The same key gives the same z in every ring type and at every sigma level, so the 3.6 nm samples are the 1.8 nm samples with twice the deviation. A length at or below 1 nm is a circuit outcome reported with its key.

## Nominal models

Each table pair (delay and slew of one arc and output edge) is one ngspice session that loops over the 49 points with `alterparam` and `reset`. The input is a straight ramp whose 10 to 90 % time is the index slew, and the thresholds and slew derate are those of the kit's SEQ Liberty header (50 % delay, 10 to 90 % slew).

| Arc | Bench |
|---|---|
| D to Q | CLK held at VDD, so the latch is transparent, D ramps |
| CLK to Q | CLK falls to close the latch on the old value, D moves, then the measured rising CLK opens it |
| pin capacitance | charge drawn from the pin's source over one swing, rise and fall, with the other input at either level |

`opvar study nominal` writes one record per table point under `results/nominal/`. CI reruns one point per table from the specification's list and holds it to the record within 1 % or 0.5 ps. Setup, hold, minimum pulse width, leakage and internal power come with the next slice and stand on `signoff/pending`.

## Liberty

`opvar liberty` writes one library per corner into `build/lib/`, named after the kit's SEQ library with our prefix. Units, thresholds and slew derate come from the kit's header, and the operating conditions follow its PVT naming at the corner's voltage and temperature. Cell logic (pins, function and the latch group) is written from our own cell description and tables and capacitances from the records. No table is read from a shipped library. `lib/` holds the committed copies, which `signoff` compares with the rebuilt ones.

## Parts not built yet

These rules are fixed now so that the parts follow them when they are built. Each stands on `signoff/pending` until then.

- The POCV sub-grid drives the measured pin directly with the same straight ramp as the nominal tables, because INVx1 in front of the pin would sharpen a slow ramp and understate the sigma at slow slews. INVx1 stays only in the fan-out-of-four flip-flop bench, and one slow-slew sigma point is compared with a separate simulation.
- Latch CLK to Q arcs get sigma tables from the same sub-grid, with D stable before the opening edge. The build fails when a delay arc of a sigma library has no sigma tables and is neither left out nor on the pending list.
- The timed paths keep their 10 % bound against mu - 3 sigma and mu + 3 sigma, and half of OpenSTA's late-minus-early spread must also match the chain's 3 sigma within 25 % at both depths. Without that a missing or doubled sigma passes the 10 % bound.
- At 3.6 nm the REF ring misses the pooled sigma gate (derived 1.504 against direct 1.262 ps rise, 2.286 against 1.554 ps fall, shard `REF/tt_0p50v_25c/s3p6`). The first element of each ring is driven through SW by a different neighbour, and its input slew and delay move by 0.6 to 0.7 ps. The 3.6 nm study waits until this is solved.

## Cost

| Item | Figure | Run |
|---|---|---|
| REF ring sample at sigma 0 | 25 CPU-s | ring-20261220T143700-11338 |
| DHLx1 ring sample | 250 to 258 CPU-s | ring-20261220T143700-11336 and -11339 |
| peak ngspice memory per worker | 36 MB | every ring shard |
| run folder before deletion | under 64 kB | every ring shard |
| nominal DHLx1 tables at 0.70 V | 546 CPU-s | manifest of results/nominal/DHLx1_ASAP7_75t_R/tt_0p70v_25c |
| nominal DHLx1 tables at 0.50 V | 617 CPU-s | manifest of results/nominal/DHLx1_ASAP7_75t_R/tt_0p50v_25c |

A DHLx1 sample costs more than the first estimate of 100 to 175 CPU-s because the dropped launch lap adds a third period to every setting.
