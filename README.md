# gridos

gridos is a sub-microwatt voltage-to-frequency converter on SKY130 for a wireless dosimeter. A
sensor's 0 to 0.9 V, seen through 100 kOhm, becomes a 1.8 V square wave that the die's logic
counts. The core runs from a 0.35 V rail in subthreshold, and dynamic body biasing, not trim,
holds its frequency across process corners: an NMOS-only generator drives the core p-wells (in
deep n-well) and a PMOS-only generator drives the core n-wells. The method follows "Robust
Subthreshold CMOS Voltage-Controlled Frequency Synthesizer for Wireless Dosimeter Application"
(M.A.Sc. thesis, Carleton University, 2015), chapters 4 and 6.

```
            VDDH 1.62-1.98 V                                        VDDL 0.34-0.36 V (core)
 VIN --100k--> [follower] --VCTRL--+--[varactor A]--OUTA--+      +--[NDBB]--VBN--> core p-wells
 (sensor)   divider + pfet SF      |  (MIM decap)         |      +--[PDBB]--VBP--> core n-wells
            precharged when off    +--[varactor B]--OUTB--+
 EN --[enbuf]--> ENL, ENLB -----------------------> [ring: Schmitt trigger, driver, timing stage]
                                                          | SN, SP
                                                     [Wilson level shifter] --> FOUT (1.8 V) --> counter
```

The ring's timing stage ramps OUTA up on a mirrored copy of a DC-gated timing NMOS's current
until the Schmitt trigger's rising trip, then resets it to VSS through an NMOS, so the timing
charge is set by NMOS devices that the NDBB holds across corners.

| block | file | job |
|---|---|---|
| gridos_enbuf | cells/gridos_enbuf.spice | EN pin to the core-rail enables ENL and ENLB |
| gridos_follower | cells/gridos_follower.spice | input divider and PMOS source follower onto VCTRL, its tail from a beta multiplier that does not follow VDDH, precharge, MIM decap |
| gridos_varactor | cells/gridos_varactor.spice | two inversion-mode pfet_01v8 varactors |
| gridos_ring (drawn) | cells/gridos_ring.spice | Schmitt-trigger ring with a current-starved timing stage |
| gridos_ndbb, gridos_pdbb (drawn) | cells/gridos_ndbb.spice, cells/gridos_pdbb.spice | body-bias generators |
| gridos_ls | cells/gridos_ls.spice | Wilson-mirror level shifter to VDDH, Schmitt buffer, output taper |
| gridos | cells/gridos.spice, cells/wires.spice | top level and estimated wire and well loads between blocks |
| gridos_counter | rtl/gridos_counter.sv | gated counter on the logic rail: EN, start-up wait, FOUT edges over 256 reference cycles, dose code |

## Results

Every figure below is from the clean-clone `.ci/run` of commit f046615 on 2026-12-25 (2752 s on
8 cores), which runs `signoff run` on signoff/core.toml and signoff/gridos.toml: **extracted**
means the ring and both generators simulated from their drawn layout and the other blocks from
their schematics; the model's records (`make model`) are from the circuit of commit a79ce6f, the
same circuit; the agreement and model INL rows are from the run itself. Both configurations end
in SIGNOFF OPEN: everything that fails is listed, with its reason, in signoff/pending. "no
value" means that the bench ran but its output could not be judged.

| row | limit | tt | ss_cold | ff_hot | sf | fs | state |
|---|---|---|---|---|---|---|---|
| function (swing at mid-scale) | >= 90% | 100% | no value (still drifting, about 175 kHz) | 100% | 100% | 100% | met at tt (function_tt); open at ss_cold |
| mid-scale frequency, 27 C | | 618 kHz | ss: no value, drifting | ff: 817 kHz | 337 kHz | 832 kHz | process spread open: sf -46%, fs +35% against 30% |
| mid-scale frequency, own conditions | | 618 kHz | 175 kHz in the model bench's run, still drifting | 1928 kHz | 337 kHz | 832 kHz | |
| tuning span | >= 200 kHz | 122 kHz | 25 kHz | 376 kHz | 42 kHz | 133 kHz | open |
| reversals | 0 | 0 | 0 | 0 | 0 | 0 | met |
| linearity (INL) | <= 8% | 4.8% | 4.9% | 3.9% | 4.4% | 5.2% | met |
| linearity at ff, 0 C, VDDH 1.98 V, VDDL 0.35 V (own row) | <= 8% | | | 7.5% | | | met |
| start-up | <= 200 us | fails | fails | 7.7 us | fails | fails | open: fails at four corners |
| rail rejection (100 mV ripple) | <= 3% | 0.01% | 0.03% | 0.02% | 0.00% | 0.01% | met |
| edge errors under ripple | 0 | 0 | 0 | 0 | 0 | 0 | met |
| power, enabled | <= 1 uW | 0.301 uW | | | | | met |
| power, disabled (own row) | <= 10 nW | 9.0 nW | | | | | met |
| model against transistors | <= 5% | 3.1% | 3.1% | 1.6% | 2.4% | 3.6% | met |
| model INL, seven inputs (own row) | <= 8% | 3.7% | 3.1% | 2.5% | 3.2% | 7.3% | met |
| level shifter alone, edge errors (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| trigger V_M- above VSS | >= 104 mV | 160 mV | 54 mV | 242 mV | 72 mV | 236 mV | open |
| trigger V_M+ below VDDL | >= 104 mV | 87 mV | 58 mV | 75 mV | 106 mV | 44 mV | open |
| NDBB hold of the timing current, 27 C | +/-5% | 0.0% | ss: +1.9% | ff: -0.2% | +2.0% | -3.4% | met |
| NDBB settling (drawn cell) | <= 50 us | 256 us | 1335 us | 6 us | 20 us | 1244 us | open |
| PDBB settling (drawn cell) | <= 50 us | 177 us | no value (drifting) | 0.2 us | 4437 us | 0.2 us | open |
| core-rail step, 10 mV (stretch) | <= 10% | 5.9% | 29.8% | 14.4% | 12.6% | 13.5% | printed |
| mismatch, 20 fixed seeds (stretch) | sigma/mean <= 5% | 28% | | | | | printed |

Linearity also misses at fs, 70 C, VDDH 1.62 V, VDDL 0.34 V, a crossing that no row runs (10.7%,
tuning bench with the extracted core and the follower of commit a79ce6f; signoff/pending,
linearity_fs_hot).

Bench run times in the same run, the longest corner of each (minutes, from each run folder's
first and last file, 8 cores shared by every run): ripple 24.1 (ss_cold), tuning 22.5
(ss_cold), startup 15.6 (ff_hot), ls_edge 9.1 (ss_cold), railstep 8.1 (ss_cold), power 7.9,
model 4.0 (ss_cold), counter_flow 3.1, mid 3.1 (ss_cold), and st_dc, ndbb_dc, pdbb_dc and the
other counter benches under 0.2. The project's budget of 3 minutes a bench is not met, and the whole run took
2752 s against the 1257 s of the run before the follower's tail changed (signoff/pending,
bench_time).

The counter's clock-domain crossings (counter_cdc, its synthesised netlist checked by
tb/cdc_check.py) give 3 crossings, all synchronised. The level shifter's own row (ls_edges, the
sum of ls_edge's edge errors over its 25% and 10% clocks with and without ripple, overlapping
inputs and a 50% clock) is met at every corner since its mirror was widened to 1:6; before, it
lost 10 edges at sf in the 59 ns pulse with ripple (doc/design-notes.md, Level shifter).

The gated counter (rtl/gridos_counter.sv, same run): its self-checking bench driven by the
model's frequencies gives 0 failed checks, the reset test 0 unknown outputs, and the stock
OpenROAD flow on sky130hd 0 violations after detailed routing with a worst setup slack of
186.8 ns and a worst hold slack of 0.156 ns at the slow and fast corners with a 5% derate. The
four planted faults (the NDBB's well driver typed ten times too narrow, the varactors' pins
swapped, EN dropped before the hand-back, and the drawn ring's p-well taps run to VSS instead of
VBN) are each caught, by ndbb_hold, model_linearity, counter_bench and LVS. A fifth, the gate
synchroniser's second stage dropped, is caught by counter_cdc, since a zero-delay bench cannot
see a synchroniser's depth.

The drawn core passes DRC (the kit's KLayout deck and Magic) and LVS: ring 1925 um2, NDBB
1688 um2, PDBB 881 um2.

![Frequency against input](doc/plots/f_vs_input.png)

Frequency against input: lines from the model at each corner's own conditions, dots from the
tuning bench with the extracted core in the run above (`make plots`, gridos/plots.py). The
datasheet (doc/datasheet.md) adds start-up, ripple, power, the jitter estimate and the
dose-error budget before calibration; the attempts at the open rows are in doc/design-notes.md.

![The drawn core](doc/plots/core.png)

The drawn core (ring, NDBB, PDBB), drawn by `make layout-png` (layout/plot_core.py).

## Use

Everything below runs on a fresh machine of this kind from the repository's root.

The main job, the converter at mid-scale input at tt, printing its frequency:

```
python3 -m pip install numpy scipy matplotlib pytest && make run
```

The tests, the same command that `.ci/run` calls after installing the Python packages:

```
make check
```

`make check` runs the measurement tests (pytest) and then `signoff run` on each configuration in
signoff/. The project needs `signoff`, the sign-off command installed on this machine; it is the
project's sign-off and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in signoff/pending, which `make check` prints.

While designing, `make sim BENCH=mid CORNER=tt` runs one bench at one corner, and `make devices`
runs the device study at every corner and at 0, 27 and 70 C. `make layout` writes the drawn
core's GDS into build/gds from layout/core.py (`make check` does this first), and `make
layout-png` draws doc/plots/core.png. `make crossings` runs the block benches at the crossings
of the specification's ranges (slow and cold, fast and hot at low supply, passives against the
transistors), outside CI, and leaves its logs in build/crossings. `make stepcut
STEPCUT_CORNER=tt` reruns mid, ripple and startup, which judge edges through the level shifter,
on a copy whose time step is cut tenfold (build/stepcut).

`make model` fits the model (gridos/model.py) at every corner with the extracted core, over 91
inputs, at +/-10 C and +/-10 mV of VDDL, over eight mismatch seeds at tt and with a .noise
estimate of the period jitter, through signoff/model/record.toml; it writes its records to
build/model, its tables and the dose-error budget to doc/model-records.md, and the counter
bench's stimulus tb/model_frequencies.txt. Its seven records run side by side, one folder each
under build/model-runs; the run of 2026-12-25 took 24 minutes on 8 cores, most of it tt's record. `make plots` then
draws doc/plots/f_vs_input.png and doc/plots/dose_budget.png from those records and the last
signoff run's tuning records.

## Repository

cells/ (subcircuits), benches/ (ngspice decks), layout/ (the core's drawing script and its
picture), gridos/ (measurement, bench post-processing, the model, the device study and plots),
rtl/ (the gated counter), tb/ (its Icarus bench and reset test, and the model's frequencies
that drive them), flow/ (the counter through the kit's stock OpenROAD flow), signoff/
(configurations, the locked limits' copy, the pending list, model/ for `make model` and
crossings/ for `make crossings`), tests/ (tests; tests/cases holds the waveforms they read,
written by tests/cases/make_cases.py, and tests/faults the planted faults), doc/ (the
datasheet, design notes, model records, the design review table, plots).
