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
| gridos_follower | cells/gridos_follower.spice | input divider and PMOS source follower onto VCTRL, precharge, MIM decap |
| gridos_varactor | cells/gridos_varactor.spice | two inversion-mode pfet_01v8 varactors |
| gridos_ring (drawn) | cells/gridos_ring.spice | Schmitt-trigger ring with a current-starved timing stage |
| gridos_ndbb, gridos_pdbb (drawn) | cells/gridos_ndbb.spice, cells/gridos_pdbb.spice | body-bias generators |
| gridos_ls | cells/gridos_ls.spice | Wilson-mirror level shifter to VDDH, Schmitt buffer, output taper |
| gridos | cells/gridos.spice, cells/wires.spice | top level and estimated wire and well loads between blocks |
| gridos_counter | rtl/gridos_counter.sv | gated counter on the logic rail: EN, start-up wait, FOUT edges over 256 reference cycles, dose code |

## Results

All figures are from `signoff run signoff/gridos.toml` of 2026-12-24 (the run that `make check`
makes), with the ring and both generators simulated from their extracted layout and the other
blocks from their schematics; the mid-scale frequencies, power and start-up are from the
clean-clone `.ci/run` of the same day after the level shifter's last change (commit 29cf1eb);
in that run the spans and INL moved by under 2% and the rail-rejection shifts stayed under
0.2%. "no value" means the bench ran but its output could not be
measured, and the reason is in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | sf | fs | state |
|---|---|---|---|---|---|---|---|
| function (swing) | >= 90% | 100% | no value | 100% | no value | 100% | met at tt (function_tt), open elsewhere |
| mid-scale frequency, 27 C | | 769 kHz | 386 kHz (ss) | 1111 kHz (ff) | about 212 kHz | 924 kHz | process spread open |
| tuning span | >= 200 kHz | 142 kHz | no value | 464 kHz | 25 kHz | 183 kHz | open |
| reversals | 0 | 0 | no value | 0 | 0 | 0 | open at ss_cold |
| linearity (INL) | <= 8% | 4.0% | no value | 4.4% | 4.3% | 3.5% | open at ss_cold |
| start-up | <= 200 us | no value | no value | 4.6 us | no value | no value | open |
| rail rejection | <= 3% | 0.07% | no value | 0.02% | 0.00% | 0.20% | open at ss_cold |
| rail edges | 0 | 0 | no value | 1 | 0 | 0 | open |
| power | <= 1 uW | 0.339 uW | | | | | met |
| power disabled (own row) | <= 0.01 uW | 0.104 uW | | | | | open |
| agreement | <= 5% | | | | | | model not built |
| core-rail step (stretch) | <= 10% | 1.7% | no value | 16.0% | 16.7% | 16.9% | printed |
| mismatch (stretch) | sigma/mean <= 5% | 31% over 20 samples | | | | | printed |

The drawn core passes DRC (the kit's KLayout deck and Magic) and LVS: ring 1521 um2, NDBB
1905 um2, PDBB 631 um2 (`signoff run signoff/core.toml`). The whole `signoff run` of
signoff/gridos.toml took 25 minutes on 8 cores, and `.ci/run` on a clean clone 714 to 1340 s.

![The drawn core](doc/plots/core.png)

The drawn core (ring, NDBB, PDBB), drawn by `make layout-png` (layout/plot_core.py). The
frequency against input at tt from the same run's tuning bench is in doc/plots/tuning_tt.png,
drawn by `make plots` (gridos/plots.py).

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
transistors), outside CI, and leaves its logs in build/crossings.

`make model` fits the model (gridos/model.py) at every corner with the extracted core, over 91
inputs, at +/-10 C and +/-10 mV of VDDL, over eight mismatch seeds at tt and with a .noise
estimate of the period jitter, through signoff/model/record.toml; it writes its records to
build/model, its tables and the dose-error budget to doc/model-records.md, and the counter
bench's stimulus tb/model_frequencies.txt (about 25 minutes on one core). `make plots` then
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
