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
