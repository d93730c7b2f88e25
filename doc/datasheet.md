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

One reading raises EN, waits 7 reference cycles (213.6 us) for the converter to start, counts
FOUT's rising edges over a gate of 256 reference cycles (7.8125 ms, so one count is 128 Hz)
synchronised into the FOUT domain, hands the count back by a toggle, and only then drops EN.
A reading takes 8.13 ms.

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

RESULTS

## Frequency against input

![Frequency against input](plots/f_vs_input.png)

Lines: the model at each corner's own temperature and rails, 91 inputs; dots: the tuning bench
with the extracted core, eleven inputs (clean-clone run above). Drawn by `make plots`
(gridos/plots.py) from the model's records of `make model` and that run's tuning records.

**model**, `make model` of 2026-12-24 on the circuit of commit 7643ec3 (its tables are in
doc/model-records.md, written by that command):

| corner | temp (C) | VDDL (mV) | f at 0 / 0.45 / 0.9 V (kHz) | span (kHz) | INL | jitter, one period (ns rms, estimate) |
|---|---|---|---|---|---|---|
| tt | 27 | 350 | 703 / 646 / 594 | 109 | 4.3% | 8.5 |
| ss_cold | 0 | 340 | 185 / 174 / 163 | 22 | 4.5% | 9.3 |
| ff_hot | 70 | 360 | 2145 / 1976 / 1817 | 328 | 3.7% | 1.0 |
| sf | 27 | 350 | 359 / 339 / 319 | 39 | 3.3% | 7.7 |
| fs | 27 | 350 | 855 / 804 / 745 | 110 | 6.4% | 2.8 |
| ss | 27 | 350 | 483 / 453 / 423 | 61 | 3.4% | 6.5 |
| ff | 27 | 350 | 940 / 845 / 765 | 176 | 5.9% | 8.0 |

Sensitivities at tt (**model**, same run): 10 C cooler 632 kHz and 10 C warmer 649 kHz at
mid-scale (+0.13%/C), VDDL 10 mV low 559 kHz and 10 mV high 682 kHz (about 0.95%/mV), and a
mismatch sigma of 39% of the samples' mean over eight fixed seeds (405 to 1384 kHz).

The frequency falls as the input rises: the follower lifts VCTRL, and the inversion-mode
varactors take more charge from OUTA over the trigger's window.

## Jitter

The period-jitter figure is an **estimate**: ngspice has no periodic noise analysis, so the model
takes the timing stage's output current noise from .noise with OUTA held at VSS (the start of the
ramp), integrates it over one charge phase from 1 kHz, and divides by the timing current. It reads
1.0 to 9.3 ns rms a period (table above), 0.55% of the period at tt. A reading counts
about 5000 periods at tt, so the counted frequency's share of it is far smaller; the dose budget
below carries the one-period figure as an upper bound.

## Dose-error budget before calibration

![Dose-error budget](plots/dose_budget.png)

**model**, `make model` of 2026-12-24: full scale is 0 to 0.9 V of sensor output, taken as
25 Gy, so tt's span of 109 kHz gives 4.37 kHz/Gy. Each cause is the frequency error it makes at
mid-scale, converted with tt's slope:

| cause | how | error (Gy) |
|---|---|---|
| process | worst of ss, ff, sf, fs at 27 C against tt (sf) | -70.4 |
| temperature | tt's slope over +/-10 C, taken to 0 and 70 C | +8.6 |
| rail | VDDL +/-10 mV at tt | +19.9 |
| mismatch | sigma over eight fixed seeds at tt | +73.3 |
| nonlinearity | tt's INL over full scale | +1.1 |
| jitter | one period's jitter as a share of the charge phase | +1.2 |
| root sum of squares | | 103.9 |

By process corner: ss -44.2 Gy, ff +45.5 Gy, sf -70.4 Gy, fs +36.1 Gy. Before calibration the
converter's reading is thus off by several times its own full scale: process and mismatch each
move f_mid by more than the whole span. The span is 17% of f_mid at tt, short of the
specification's 200 kHz, and the body bias holds the NMOS timing current within 3.4% of tt
(ndbb_hold) but leaves the PMOS edges to spread (process_spread_pct in signoff/pending). A
one-point calibration at a known dose removes the process share; the mismatch share is
per-die and needs the same.


## Area

| block | area (um2) | source |
|---|---|---|
| gridos_ring | 1925 | drawn (layout/core.py) |
| gridos_ndbb | 1688 | drawn |
| gridos_pdbb | 881 | drawn |
| follower | about 3100 | estimate: 22 high_po units of 0.35 x 200 um (1540), two 30 x 25 um MIM decaps (1500), the bias chain and the follower |
| varactors | about 60 | estimate: two 8 x 2 um devices with their diffusion |
| level shifter and enable buffer | about 150 | estimate from their device areas, twice for wiring |
| counter | 2930 of cells, on an 8169 um2 die | routed (flow/run.sh) |

The converter without the counter takes about 7800 um2, of which the drawn core is 4494 um2.

![The drawn core](plots/core.png)
