# gridos datasheet

gridos is a voltage-to-frequency converter for a wireless dosimeter on SKY130. It turns a
sensor's 0 to 0.9 V, seen through 100 kOhm, into a square wave on the 1.8 V logic rail, which the
gated counter on the same die turns into a dose code. The core runs in subthreshold from a
0.35 V rail, and two body-bias generators, not trim, pull its frequency together across process
corners. Every error below is stated before calibration.

Each figure is tagged: **extracted** (the ring and both generators simulated from their drawn
layout, the other blocks from their schematics), **schematic**, **model** (gridos/model.py fitted
at the corner to the block benches, extracted core) or **RTL** (the counter). Each names its run.

## Pins

| pin | rail | direction | function |
|---|---|---|---|
| VDDH | 1.62 to 1.98 V | supply | output rail, shared with the die's logic; follower, level shifter, enable buffer |
| VDDL | 0.34 to 0.36 V | supply | core rail: ring and both generators |
| VSS | 0 V | ground | one ground for both rails and the substrate |
| VIN | 0 to 0.9 V | analog input | sensor output, through the sensor's own 100 kOhm |
| EN | VDDH | digital input | high enables the converter; low parks every well at its no-bias rail |
| FOUT | VDDH | digital output | square wave whose frequency codes VIN, into one flip-flop clock pin and 10 fF |

The counter (rtl/gridos_counter.sv) drives EN and reads FOUT:

| port | direction | function |
|---|---|---|
| ref_clk | input | 32.768 kHz reference |
| reset_n | input | asynchronous reset, active low |
| start | input | begins one reading |
| fout | input | the converter's FOUT |
| en | output | the converter's EN |
| code[15:0] | output | FOUT rising edges over the gate |
| valid | output | high from the hand-back until the next start |

One reading raises EN, waits 7 reference cycles (213.6 us), counts FOUT's rising edges over a
gate of 256 reference cycles (7.8125 ms, so one count is 128 Hz) synchronised into the FOUT
domain, hands the count back by a toggle, and only then drops EN. A reading takes 8.13 ms. The
213.6 us wait covers the converter's start-up at ff_hot only. At tt, ss_cold, sf and fs the
converter is still settling when the gate opens (start-up fails there, below), so the first
reading after EN fails at those corners.

## Operating conditions

| quantity | range |
|---|---|
| core rail VDDL | 0.34 to 0.36 V |
| output rail VDDH | 1.62 to 1.98 V, with up to 100 mV pp of 20 MHz logic ripple |
| temperature | 0 to 70 C |
| input | 0 to 0.9 V through 100 kOhm; full scale taken as 25 Gy of dose |
| process | SKY130 tt, ss, ff, sf, fs |

The five corners of every table: tt (tt, 1.8 V, 27 C, 0.35 V), ss_cold (ss, 1.62 V, 0 C, 0.34 V,
resistors and capacitors high), ff_hot (ff, 1.98 V, 70 C, 0.36 V, low), sf and fs (1.8 V, 27 C,
0.35 V; in this kit sf is fast NMOS with slow PMOS).

## Results at every corner

**extracted**: the clean-clone `.ci/run` of commit f046615 on 2026-12-25 (the ring and both
generators from their drawn layout, the other blocks from their schematics). **model**: `make
model` on the circuit of commit a79ce6f, the same circuit. Limits are the specification's; the
project's own rows are marked.

| figure | limit | tt | ss_cold | ff_hot | sf | fs | tag |
|---|---|---|---|---|---|---|---|
| mid-scale frequency, own conditions | | 618 kHz | 175 kHz, drifting | 1928 kHz | 337 kHz | 832 kHz | extracted |
| mid-scale frequency, 27 C, nominal rails | | 618 kHz | ss: no value, drifting | ff: 817 kHz | 337 kHz | 832 kHz | extracted |
| output swing at mid-scale | >= 90% | 100% | not judged (drifting) | 100% | 100% | 100% | extracted |
| tuning span | >= 200 kHz | 122 kHz | 25 kHz | 376 kHz | 42 kHz | 133 kHz | extracted |
| reversals / INL | 0 / <= 8% | 0 / 4.8% | 0 / 4.9% | 0 / 3.9% | 0 / 4.4% | 0 / 5.2% | extracted |
| INL at ff, 0 C, VDDH 1.98 V, VDDL 0.35 V (project row) | <= 8% | | | 7.5% | | | extracted |
| start-up to within 3% | <= 200 us | fails | fails | 7.7 us | fails | fails | extracted |
| frequency shift under 100 mV ripple | <= 3% | 0.01% | 0.03% | 0.02% | 0.00% | 0.01% | extracted |
| edge errors under ripple | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| frequency shift for a 10 mV core-rail step (stretch) | <= 10% | 5.9% | 29.8% | 14.4% | 12.6% | 13.5% | extracted |
| power, enabled, input end that draws more | <= 1 uW | 0.301 uW | | | | | extracted |
| power, disabled (project row) | <= 10 nW | 9.0 nW | | | | | extracted |
| model against transistors, mid-scale | <= 5% | 3.1% | 3.1% | 1.6% | 2.4% | 3.6% | model |
| mismatch, sigma/mean of 20 fixed seeds (stretch) | <= 5% | 28% | | | | | extracted |

Linearity misses at fs, 70 C, VDDH 1.62 V and VDDL 0.34 V, a crossing that no row runs: 10.7%
(tuning bench, extracted core, follower of commit a79ce6f). There the trigger's rising trip
sits 19 mV below VDDL, and the window's low end falls on the varactors' flat foot.

Start-up fails the 200 us limit at tt, ss_cold, sf and fs. The start-up bench ends 80 us after
enable, when the converter is not yet within 3% of its settled copy at those corners, and at
each of them a body-bias generator is still settling past 200 us: the NDBB takes 0.26 ms at tt
and 1.3 ms at ss_cold and fs (ndbb_dc, drawn NDBB, same run), and the PDBB 0.18 ms at tt and
4.4 ms at sf and has no settled value within 6 ms at ss_cold (pdbb_dc, drawn PDBB, same run).
The project has no start-up figure for those four corners, and the generators' times are not a
bound on it. At ss_cold the mid-scale figure still drifts by more than 0.3% over its last ten
periods when the bench stops. Each open row, with its best figure and the attempts made at it,
is in signoff/pending and the design notes.

**RTL**, same run: the counter's self-checking bench, driven by the model's frequencies at every
corner and both input ends, gives 0 failed checks (the code within one count of f times the gate for a
settled converter, which is what the bench feeds it once the gate opens, and equal to the FOUT
edges inside the gate); the reset test gives 0 unknown outputs; the stock
OpenROAD flow on sky130hd leaves 0 violations after detailed routing, with a worst setup slack of
186.8 ns and a worst hold slack of 0.156 ns at the slow and fast corners with a 5% derate. The
bench cannot see a synchroniser's depth, so the crossings are checked on the synthesised netlist
(counter_cdc, same run): three crossings, the
gate and the toggle through two-flop synchronisers and the count bus loaded under the
synchronised toggle, none unsynchronised. Reset release and the start input are not covered by
that check; reset_n should be released synchronously to both clocks by the integrating logic.

## Start-up, ripple and power

Start-up is measured from EN's rising edge, the converter starting disabled (VCTRL precharged,
wells at rest), at both input ends, period by period against a copy started at its operating
point in the same deck; the bench ends 80 us after enable. It meets 200 us only at ff_hot
(7.7 us) and fails at tt, ss_cold, sf and fs (above). The bench runs at a 10 ns step,
which reads start-up late: on the circuit of commit a55ebef, with the earlier shifter mirror,
ff_hot gave 11.1 us at that step and 6.5 us with the step cut to 1 ns (`make stepcut
STEPCUT_CORNER=ff_hot`, 2026-12-24, extracted).

Under 100 mV pp of 20 MHz square ripple with 1 ns edges on VDDH the mid-scale frequency moves by
0.03% at most and the output gives one edge per ring period at every corner: the core runs on
VDDL alone, and the level shifter's VDDH Schmitt buffer has about 0.9 V of hysteresis
(ls_edge, schematic, design notes: Level shifter). Driven alone with harder inputs than the ring
gives it (a 59 ns pulse under the same ripple, a 50% clock, overlapping inputs), the shifter
gives no edge error at any corner (row ls_edges, same run).

The converter draws 0.301 uW from both rails at tt with VIN at the input end that draws more,
and 9.0 nW disabled (EN low: the timing NMOS gated off, VCTRL held at its precharge, both
generators parked at their no-bias rails).

## Frequency against input

![Frequency against input](plots/f_vs_input.png)

Lines: the model at each corner's own temperature and rails, 91 inputs; dots: the tuning bench
with the extracted core, eleven inputs (clean-clone run above). Drawn by `make plots`
(gridos/plots.py) from the model's records of `make model` and that run's tuning records.

**model**, `make model` of 2026-12-25 on the circuit of commit a79ce6f (its tables are in
doc/model-records.md, written by that command):

| corner | temp (C) | VDDL (mV) | f at 0 / 0.45 / 0.9 V (kHz) | span (kHz) | INL | jitter, one period (ns rms, estimate) |
|---|---|---|---|---|---|---|
| tt | 27 | 350 | 694 / 638 / 585 | 109 | 3.8% | 8.6 |
| ss_cold | 0 | 340 | 179 / 169 / 159 | 20 | 3.3% | 9.4 |
| ff_hot | 70 | 360 | 2123 / 1959 / 1800 | 322 | 2.8% | 1.0 |
| sf | 27 | 350 | 347 / 328 / 311 | 36 | 3.5% | 7.8 |
| fs | 27 | 350 | 851 / 802 / 742 | 110 | 7.4% | 3.0 |
| ss | 27 | 350 | 475 / 445 / 415 | 59 | 3.1% | 6.5 |
| ff | 27 | 350 | 923 / 837 / 763 | 161 | 5.4% | 8.1 |

Sensitivities at tt (**model**, same run): 10 C cooler 625 kHz and 10 C warmer 639 kHz against
638 kHz at mid-scale (+0.11%/C from end to end, which holds near 27 C and is not to be extended
to 0 and 70 C), VDDL 10 mV low 553 kHz and 10 mV high 672 kHz (about 0.93%/mV), and a mismatch
sigma of 37% of the samples' mean over eight fixed seeds (415 to 1198 kHz).

The frequency falls as the input rises: the follower lifts VCTRL, and the inversion-mode
varactors take more charge from OUTA over the trigger's window.

## Jitter

The period-jitter figure is an **estimate**: ngspice has no periodic noise analysis, so the model
takes the timing stage's output current noise from .noise with OUTA held at VSS (the start of the
ramp), integrates it over one charge phase from 1 kHz, and divides by the timing current. It reads
1.0 to 9.4 ns rms a period (table above), 0.55% of the period at tt. A reading counts
about 5000 periods at tt, so the counted frequency's share of it is far smaller; the dose budget
below carries the one-period figure as an upper bound.

## Dose-error budget before calibration

![Dose-error budget](plots/dose_budget.png)

**model**, `make model` of 2026-12-25 (commit a79ce6f): full scale is 0 to 0.9 V of sensor
output, taken as 25 Gy, so tt's span of 109 kHz gives 4.35 kHz/Gy. Each cause is the frequency
error it makes at mid-scale, converted with tt's slope:

| cause | how | error (Gy) |
|---|---|---|
| process | worst of ss, ff, sf, fs at 27 C against tt (sf) | -71.1 |
| temperature | tt at 17 and 37 C against 27 C, the larger (625 against 638 kHz) | +2.8 |
| rail | VDDL +/-10 mV at tt | +19.4 |
| mismatch | sigma over eight fixed seeds at tt | +62.9 |
| nonlinearity | tt's INL over full scale | +1.0 |
| jitter | one period's jitter as a share of the charge phase | +1.2 |
| root sum of squares | | 96.9 |

The root sum of squares covers temperature over 17 to 37 C only. Over the whole 0 to 70 C the
temperature error is larger and is not stated here, because the model's records measure tt only
10 C either side of 27 C. By process corner: ss -44.2 Gy, ff +45.8 Gy, sf -71.1 Gy, fs +37.9 Gy.
Before calibration the converter's reading is thus off by several times its own full scale:
process and mismatch each move f_mid by more than the whole span. The span is 17% of f_mid at tt, short of the
specification's 200 kHz, and the body bias holds the NMOS timing current within 3.4% of tt
(ndbb_hold) but leaves the PMOS edges to spread (process_spread_pct in signoff/pending). A
calibration at one known dose per die would take out the offset that process and mismatch
leave; the slope also spreads (span 25 to 376 kHz over the corners), which needs a second
point. Neither calibration is part of this IP.


## Area

| block | area (um2) | source |
|---|---|---|
| gridos_ring | 1925 | drawn (layout/core.py) |
| gridos_ndbb | 1688 | drawn |
| gridos_pdbb | 881 | drawn |
| follower | about 4500 | estimate: 40 high_po units of 0.35 x 200 um for the divider and the tail's reference (2800), two 30 x 25 um MIM decaps (1500), the tail's devices and the follower |
| varactors | about 60 | estimate: two 8 x 2 um devices with their diffusion |
| level shifter and enable buffer | about 150 | estimate from their device areas, twice for wiring |
| counter | 2930 of cells, on an 8169 um2 die | routed by flow/run.sh in the clean-clone run above |

The converter without the counter takes about 9200 um2 (drawn core and estimates), of which the
drawn core is 4494 um2.

![The drawn core](plots/core.png)
