# Design notes

These notes keep what the simulations showed while gridos was designed: each failure met, its
cause and its fix, and each attempt at a limit that is still missed. Figures name the run that
made them (`signoff sim signoff/gridos.toml BENCH --corner C` unless stated) and say whether they
come from the schematic or the extracted core (ring and generators drawn by layout/core.py).
No model exists yet, so no figure here is a model's.

## Device study (devices bench)

`make devices` runs benches/devices.sp at the five corners and at 0, 27 and 70 C and prints,
for each candidate NMOS, the forward body bias that each corner needs to carry the current that
tt carries at mid-range bias (27 C), and the current left over where the 0 to VDDL range is not
enough. Run of 2026-12-23 (the corners' own rails; ss_cold at 0.34 V and ff_hot at 0.36 V):

| device (W = 4 um) | tt current | bias needed at 27 C: tt / ss / ff / sf / fs | at 70 C |
|---|---|---|---|
| nfet_01v8 L=0.5 | 10.6 nA | 175 / 267 / 74 / 61 / 278 mV | ff and sf +130 to +150% at zero bias |
| nfet_01v8 L=1 | 11.3 nA | 175 / 262 / 81 / 72 / 269 mV | ff and sf +95 to +106% |
| nfet_01v8_lvt L=0.5 | 101 nA | 175 / 326 / 1 / 0 / 328 mV | +150% |
| nfet_01v8_lvt L=1 | 117 nA | 175 / 314 / 18 / 25 / 309 mV | +110 to +120% |
| nfet_01v8 L=0.15 | 10.6 nA | 175 / 308 / 0 (+19%) / 13 / 308 mV | +280 to +360% |

The standard nfet_01v8 at L = 0.5 um or more keeps 60 to 100 mV of range in hand at 27 C at
both ends, where the lvt device uses the whole range. We chose nfet_01v8 W = 8 um (two unit
widths), L = 0.5 um for the timing NMOS: about 24 nA at tt, with a gate of 34 fF that the ring's
driver can still move in about 50 ns. The standard pfet_01v8 carries only pA at 0.35 V, so every
core PMOS is pfet_01v8_lvt. Its current spreads over 60x between sf and fs (L = 0.5: 18 to 140 nA
at sf, 3.1 to 6.7 uA at fs, over the forward range), far more than forward bias returns, which is
why the period is set by the NMOS. The second circuit moved the timing NMOS to L = 2 um (two
W = 16 um devices, W*L = 64 um2), which carries 2.7 nA/um at tt with half forward bias and
moves about 13 times over the forward range.

At 70 C no forward bias is left for the fast corners, so ff_hot runs fast by about 2x in NMOS
current; at 0 C the slow corners run out of range (ss_cold -16% at L = 1). Neither is a binding
row (the process spread is held at 27 C), but both move the tuning span at ss_cold and ff_hot.

## Ring

### What the kit allows at 0.35 V
Measured with plain decks at tt (VBN 101 mV, VBP 175 mV, the generators' nominal points), per um
at |VGS| = |VDS| = 0.35 V: nfet_01v8_lvt at L = 0.5 carries 14 nA, pfet_01v8_lvt at L = 0.5
367 nA and at L = 1 90 nA. The lvt PMOS is 6 to 25 times the lvt NMOS at any gate drive, and
longer lvt devices carry less only slowly (an lvt NMOS of L = 20 still carries a thirteenth of
L = 0.5). The timing device, nfet_01v8 at L = 2, carries 2.7 nA/um at half forward bias and
moves about 13 times over the forward range, so the NDBB has room at every 27 C corner.

A PMOS switch in the period is the problem the plan names. Its on current at sf (full forward
bias) against its off current at fs (no bias), per um at L = 1, 2 and 4: 19/0.88, 5.5/0.17 and
2.8/0.078 nA, a ratio of 22 to 36 and not the 70 that a pull-up leaking 5% of the timing current
at fs and rising in 3% of the period at tt needs. Stacking two L = 2 devices gives 35, the same
as L = 4.

### Topology
We kept the three inversions of the plan (six-transistor Schmitt trigger, driver, current-starved
timing stage), but reversed the timing edge. OUTA now ramps up on a 1:1 PMOS mirror of the
DC-gated timing NMOS (nfet_01v8, 2 x 16/2, W*L = 64 um2, gate on ENL), until the trigger's rising
trip V_M+ (N1 against its NMOS feedback N3); SY then resets OUTA to VSS through a wide lvt NMOS.
The ramp's current is the NMOS's, copied by the mirror, so no PMOS switch sits in the timing path
and no PMOS leakage opposes it; the reset and the trigger's response to the rising ramp are NMOS
edges. The PMOS edges left in the loop are the driver's rising SY and the trigger's rising SX
after the reset, both with full gate drive.

Attempts on the way, each on the ring alone with ideal body sources at the generators' nominal
points and a stand-in varactor (plain decks outside the project, 2026-12-24):

1. Falling timing ramp (the plan's stage: timing NMOS with a series lvt switch, lvt PMOS pull-up):
   sf -36%, fs +24%, ss -31%, ff +42% against tt (619 kHz). The trigger's falling trip follows the
   PMOS: static V_M- 142 mV at sf, 185 at tt, 229 at fs, and the trigger's slow PMOS response at
   sf let OUTA fall to 15 mV (154 mV at fs). The lvt series switch above the timing NMOS also
   limited the current (14 nA/um at full gate drive against the 25 nA needed); moving it below the
   timing NMOS fixed that, not the spread.
2. The same with a stacked pull-up whose middle node is clamped to VSS while off (no leakage into
   OUTA at fs): the pull-up could then be wide, but its gate on SY and the driver's NMOS edges
   made the loop slower; spread unchanged at -30 to +42%. Five inversions instead of three:
   worse, since every added lvt NMOS edge costs about 50 ns (a fan-out of one at 14 nA/um).
3. Rising ramp on the mirror with an NMOS reset (kept): sf -20%, fs +16%, ss -21%, ff +20% at
   755 kHz, and about the same over fourteen random resizings of the trigger, driver and reset
   (all within -28% and +40%). The trigger's PMOS pair (W = 2) is the strongest that still lets
   the NMOS pair (W = 3) set V_M+ under VDDL; a weaker pair (W = 0.42) stalled SX for up to 1 us
   at sf after the reset (sf -51%).

The mirror is W = 32, L = 1: at W = 16 the diode's VSG at sf left the timing NMOS 45 mV of drain
and the current fell; at L = 0.5 fs ran 30% fast through the mirror's output conductance.
SY's high phase is only the reset (about a fifth of the period), so the buffers to the level
shifter have wide NMOS (the first sizes gave a 0.27 V pulse that the shifter could not see).

### Third sizing (process spread, attempt 3)
ring_load at tt and sf (schematic) split the period into its edges, and from the device currents
with the generators' outputs (per um at 0.35 V: lvt PMOS at L = 0.5 carries 0.08x of tt at sf and
4.85x at fs, lvt NMOS 0.64x at ss and 1.56x at ff) a +/-30% spread allows about 4% of the tt
period on PMOS edges and about half on lvt-NMOS edges. The ring had 17.6% on PMOS edges, and at sf
the mirror's diode left the timing NMOS 9 mV of drain on average. The cell was resized with its
topology kept:

| device | before | after | reason |
|---|---|---|---|
| timing NMOS | 2 x 16/2 | 24/2 | less current, so the ramp is two thirds of the period |
| mirror | 32/1 | 64/1 | 21 to 32 mV of drain for the timing NMOS at sf (was 9 to 14) |
| trigger P1, P2 / P3 | 2/1, 2/0.5 / 0.42/1 | 2/0.5, 2/0.5 / 1.2/1 | P1 five times stronger at sf |
| trigger N1, N2 / N3 | 3/0.5 / 0.42/1 | 6/0.5 / 0.84/1 | |
| driver PY / NY | 4/0.5 / 4/0.5 | 2/0.5 / 6/0.5 | less load on SX; NY three times PY so PY's fs leakage cannot hold SY |
| buffer S1 | 1/0.5, 8/0.5 | 0.5/0.5, 3/0.5 | SY carries little besides the reset gate |

ring_load, schematic, tt / sf: ramp share 50.5 -> 67.3% / 27.2 -> 31.9%, PMOS share 17.6 -> 13.1% /
39.2 -> 36.6%. st_dc (schematic) now meets the high margin at sf (115 mV) and the low margin at ss,
27 C (106 mV); no trip margin got worse. What failed on the way: a mirror widened alone (96/1)
took sf only from -69 to -63% (its drain adds to OUTA); a driver PMOS at L = 0.35 stalled the ring
at fs (SY held at 313 mV by its leakage); wider trigger pairs gave nothing at sf, where SY's slow
rise is the limit; a 12 um reset cut OUTA's reset short at fs (+60%); a seeded search over
fourteen sizings stayed between about -60% at sf and +40 to +95% at fs. Within this topology the
lvt PMOS's sf-to-fs ratio caps how fast the PMOS edges can be at sf, and at fs the trigger's
dynamic V_M- (150 to 190 mV) ends the reset early, so OUTA restarts from 70 to 120 mV.

The third sizing's S1 pull-up (0.5/0.5) then stopped FOUT at sf for inputs up to 0.36 V in the
tuning bench (`signoff run signoff/gridos.toml` of 2026-12-24, extracted core: one FOUT edge in
60 us at each of those steps, while the ring itself ran): at sf its lvt PMOS lifted S1 by only
0.27 V within SY's low time, so SN stayed high and the shifter never saw the reset end. A probe
deck with that device alone at W = 2 (tuning's deck at sf, VIN = 0, 12 us) gave a FOUT edge per
ring period. That fix, checked at sf alone, failed at fs in the clean-clone `.ci/run` of commit
7643ec3: FOUT stayed low for inputs up to 0.36 V, as PS1's off leakage at fs (about 25 nA/um)
beat NS1's 3 um, so S1 did not fall within the short reset pulse. Fix: S1 takes the driver's
ratio, PS1 2/0.5 against NS1 6/0.5, which follows SY at every corner in the driver; the two add
4 um2 of gate to SY beside the reset gate's 12, and the drawn ring keeps its 1925 um2.

### The trigger's falling trip (st_low_margin, attempt 4, not kept)
A fourth sizing of the trigger aimed at V_M- at ss_cold and sf alone, with the topology kept, on a
copy of the tree (2026-12-24; st_dc and ring_load through `signoff sim`, schematic and
extracted, mid with the extracted core). Sigma moves V_M- only weakly: P1 and P3 share a body, so
the PMOS shift cancels at YP, while P2 sees the input at its gate and through YP, and about a third
of a ratio's nUT ln reaches V_M-. A P3 fifteen times weaker (0.42/2) was predicted to give +28 mV
and gave +13 on st_dc. What st_dc reads at ss_cold is mostly how fast P1 and P2 charge SX (about
25 fF on 0.5 to 3 nA), and the lvt PMOS bins decide that: at ss_cold an L = 0.5 device carries two
to five times less per um at W = 4 to 8 than at W up to 3, and L = 0.35 about seven times L = 0.5.

| device | kept | attempt 4 |
|---|---|---|
| P1 / P2 | 2/0.5, 2/0.5 | 3/0.38, 3/0.35 |
| P3 | 1.2/1 | 0.55/0.35 |
| N1 / N2 / N3 | 6/0.5, 6/0.5, 0.84/1 | 28/0.5, 12/0.5, 0.42/1 |

Extracted, attempt 4 against the kept sizing: V_M- 109 mV at ss_cold (54) and 125 at sf (72),
at least 187 elsewhere, and the top margin up at every corner (55 mV at fs, from 44); DRC and LVS
clean, ring 2040 um2. But the P2 that lifts V_M- at ss_cold also ends the reset early at fs: OUTA's
bottom there rose from 47 to 105 mV with the wells held, mid gave 606 / 390 / 910 kHz at tt / sf /
fs (620 / 338 / 830 kept), so fs moved from +34% to +50% against tt, and ring_load at fs lost its
low-level measure (OUTA no longer falls below 0.1 V), which the model's fit reads. Every sizing
with P2 at 3/0.35 gave fs/tt of 1.34 to 1.43 on the schematic; the sizings that kept fs (P2 at
3/0.5, or the weaker P3 alone) reached 72 to 75 mV at ss_cold. The main figure and the model come
first, so the kept sizing stays and st_low_margin stays open with three recorded figures (5, 54
and 109 mV at ss_cold, the last not kept).

The trip levels also depend on the ramp. st_dc's OUTA ramp rises at 17.5 mV/us; run at one fifth
and one twentieth of that rate (copies of the deck outside the project, extracted core,
2026-12-24), the kept trigger reads:

| corner | V_M- (mV), 1 / 1/5 / 1/20 of the rate | top margin (mV), the same |
|---|---|---|
| ss_cold | 54 / 105 / 133 | 58 / 103 / 129 |
| sf | 72 / 115 / 134 | 106 / 143 / 161 |
| fs | 236 / 251 / 257 | 44 / 57 / 62 |

The readings have not converged at one twentieth, so at the slow corners the margins are set by
the trigger's speed rather than by a static ratio. The bench keeps its rate: OUTA's own ramp in the
ring is faster still (about 240 mV/us at tt from ring_load's ramp share, and at least 49 mV/us at
ss_cold, where the whole 5.7 us period is spent on under 0.3 V), and its reset edge much faster,
so a slower ramp would report margins that the ring never sees.

## Follower and varactors

The input divider (21 kit high_po units, about 4.3 MOhm) is tapped 9 units above VSS, a gain of
0.419 from the sensor, so 0 to 0.9 V becomes 0.38 V of VCTRL. It loads the 100 kOhm sensor by a
fixed 2.3% (2.6% at low resistance), a gain term of 0.977. The follower is one pfet_01v8
W = 1.5, L = 3, near the varactors' L = 2. Its tail is a beta multiplier on VDDH: an nfet_01v8 pair
1:4 in weak inversion over 18 high_po units (3.7 MOhm), a pfet_01v8 L = 8 mirror, and two copies
of the branch current into VCTRL, so the tail is 2 n UT ln 4 / R and does not follow VDDH. A
local inverter on EN switches the mirror's header and holds its gate node PG at VSS while
disabled, so at EN the loop starts from full current. A stack of three long nfet_01v8 from PG
to the pair's gate makes the enabled operating point unique (with no current, PG sits at VDDH
and the stack conducts) and passes 0.2 to 3.3 pA when running. An NMOS switch on EN in the
follower's drain and the header leave about 10 pA when disabled. The varactors are two
pfet_01v8 W = 8, L = 2.

follower_dc, schematic, run of 2026-12-25 on the follower of commit a79ce6f (`signoff sim
signoff/gridos.toml follower_dc --corner C --samples 0 -j 1`):

| figure | tt | ss_cold | ff_hot | ff, 0 C, 1.98 V |
|---|---|---|---|---|
| VCTRL at 0 / 0.9 V input (V) | 0.937 / 1.314 | 0.989 / 1.366 | 0.861 / 1.237 | 0.980 / 1.355 |
| tail (nA) | 25.9 | 21.1 | 33.5 | 27.7 |
| tail headroom at 0.9 V input (mV) | 486 | 254 | 743 | 625 |
| follower power (nW) | 93 | 69 | 133 | 110 |
| reference started after EN (us) | 0.58 | 0.52 | 0.67 | 0.46 |
| VCTRL within 1 mV after enable (us) | 31 | 37 | 24 | 23 |
| start-up stack, running (pA) | 0.66 | 0.22 | 3.3 | 0.75 |

At ss, 70 C VCTRL takes 39 us to come within 1 mV. The follower's power at tt is 93 nW against
the project's budget of 90 nW for it: the tail's 18 units were chosen over 20 (84 nW) to
balance the two ends of the linearity row below.

### Linearity at 0 C with VDDH high

The follower's tail used to be twelve pfet_01v8 0.42/20 in series with their gates on VSS, in
strong inversion from VDDH. Its current followed (VDDH - Vth) squared: at ss, 0 C it rose from
18 nA at 1.62 V to 52 nA at 1.98 V and VCTRL rose from 0.960 to 1.006 V (follower_dc). At fast
transistors and 0 C, the coldest and highest place of the window, the top of the input range
then reached the saturating top of the varactors' onset and the curve flattened there. The
tuning bench, extracted core, circuit of commit 9327d54 (`signoff sim signoff/gridos.toml
tuning --corner ff_hot --samples 0 -j 1 --at temp=0 --at vdd=1.98 --at vcore=V`):

| case | INL |
|---|---|
| ff, 0 C, 1.98 V, VDDL 0.35 V | 10.3% |
| ff, 0 C, 1.98 V, VDDL 0.36 V | 9.7% |
| sf, 0 C, 1.98 V, VDDL 0.36 V | 7.6% |
| ff, 70 C, 1.62 V, VDDL 0.34 V | 3.1% |
| tt, 70 C, 1.62 V, VDDL 0.34 V | 3.0% |
| fs, 70 C, 1.62 V, VDDL 0.34 V | 14.1% |

The first case is kept as the row linearity_ff_cold. The fix replaces the tail with the beta
multiplier above, whose current does not depend on VDDH (VCTRL moves by 2 mV between 1.62 and
1.98 V at ss, 0 C), and then places the window between the cold corners, which want it lower,
and fs, which wants it higher. Each trial below is the tuning bench with the extracted core
on a copy of the tree whose follower has the sizes given (L = 2 and the 10-of-22 tap unless
stated; a branch current of about 10 to 13 nA at tt, two copies into VCTRL unless stated):

| follower, tail | ff, 0 C, 1.98 V (row) | fs | fs, 70 C, 1.62 V | others |
|---|---|---|---|---|
| W = 4, 24 units (19 nA) | 4.0% | | 17.9% | ff_hot 4.8% |
| W = 1.5, 24 units (19 nA) | 5.4% | | 15.7% | tt, 70 C, 1.62 V 3.0% |
| W = 1, 24 units, four copies (38 nA) | 8.4% | | 11.5% | |
| W = 1.5, 20 units (23 nA) | 6.4% | 7.1% | | tt 3.6%, ss_cold 4.2%, ff_hot 2.6%, sf 3.7%; at 0 C and 1.98 V: tt 4.4%, fs 4.3%, ss 4.8% |
| W = 1.5, 18 units (26 nA) | 6.8% | 6.6% | 14.0% | tt 4.0%, ff_hot 2.9%, sf 3.6%; ss, 0 C, 1.98 V 4.1% |
| W = 1.5, L = 3, 18 units, tap 9 of 21, kept | 7.5% | 5.2% | 10.7% | tt 4.8%, ff_hot 3.9%, sf 4.4%, ss_cold 4.9% |

Every case had 0 reversals. Below W = 1.5 the window barely moves with W (narrow-width effects
cancel the W/L), so the tail or L sets it.

The fifth trial went through the clean-clone `.ci/run` of commit 8f512ae and met every
transistor row it touches, but the model's own linearity row (model_linearity, seven inputs)
read 10.4% at fs against 8%, where it had read 7.1% before, and the planted varactor fault
could no longer be judged. At fs the ring's reset lets OUTA go at 83 to 98 mV (ring_load in
the same run), so the charge phase starts on the varactors' input-dependent foot, and with the
window 21 mV lower than before the model's curve bowed more than the transistors' (6.6%). A
recomputation of the same fit outside the project's benches, from that run's fs records with
V_start set to VSS, gave 3.5%: the model is that sensitive to where the ramp starts. The kept
sizing lifts the window's foot by 24 mV (L = 3) and narrows it to 0.38 V (tap 9 of 21) so that
its top stays where it was at 0 C: the model bench gives 7.3% INL and 3.6% agreement at fs and
3.7% and 3.1% at tt, and the row at 0 C reads 7.5%. Both rows keep under a point of margin;
the tuning span drops about 5% with the narrower window (122 kHz at tt, 376 kHz at ff_hot).

At fs, 70 C and 1.62 V, a crossing that no row runs, linearity fails with every follower
tried: 14.1% with the old one and 10.7% with the kept one. The curve flattens toward VIN = 0,
and the trigger's rising trip sits 19 mV below VDDL there (st_dc at fs, 70 C, VDDL 0.34 V on
the circuit of commit 26c5d61: V_M+ 321 mV, against 274 mV at ff_hot), so the ramp ends higher
and the varactors spend the low end of the input range on their flat foot. Raising VCTRL by
43 mV over the second trial (the four-copy trial) brought it to 11.5% and broke the row at 0 C (8.4%), so the
follower cannot take it alone. It is listed in signoff/pending (linearity_fs_hot).

Failures met while the tail was built:
1. A start-up that sensed PG through a mirror copy against an NMOS copy of the pair latched at
   several uA (17 uA at ff, 0 C, 1.98 V): the kick device held the pair's gate high, which held the sense node low. Fix: the
   start-up became the three-device stack from PG to the pair's gate, which has no second state.
2. With the pair's sources switched by EN at the foot of the resistor, the resistor's top floated
   to 1.2 V while disabled, so at EN the pair's gate collapsed before the wide side conducted and
   the loop crept out of its zero-current state for 40 us. VCTRL, pulled down by the follower
   with no tail, fell 85 mV below its settled value and was still 33 mV low 60 us after EN
   (follower_dc at tt). Fix: the header and the PG pull-down above.
3. With the tail copies behind the header too, the precharged VCTRL fed back through them into
   PG while disabled, 3.7 uA at tt. Fix: the copies sit on VDDH itself.

### Window and ripple

The window was first placed against varactor_cv's predicted INL at tt (VCTRL 0.98 to 1.37 V
gave 13.6%, 0.94 to 1.33 V 10.3%, 0.92 to 1.32 V 9.0%). That prediction is pessimistic against
the tuning bench, which now sets the window (above).

OUTB follows SY, so varactor B's edge cancels only OUTA's reset; the ramp itself has no partner,
and with OUTB connected the ripple is larger (14.5 against 6.5 mV pp in varactor_cv, 11 to 12 mV
in ring_load, with the old follower). The mean shift of VCTRL stays under 1.3 mV.

## Body-bias generators

### Device facts
Measured with plain decks (combined library), timing NMOS nfet_01v8 W = 8, L = 2 at
VGS = VDS = VDDL, current in nA against VBN:

| VBN (V) | 0 | 0.1 | 0.175 | 0.25 | VDDL |
|---|---|---|---|---|---|
| tt | 6.06 | 12.49 | 21.70 | 38.0 | 81.1 |
| ss, 27 C | 4.04 | 8.42 | 14.79 | 26.2 | 57.0 |
| ff, 27 C | 9.09 | 18.46 | 31.71 | 54.8 | 115 |
| sf | 12.35 | 24.8 | 42.2 | 72.2 | 149 |
| fs | 2.95 | 6.22 | 11.03 | 19.8 | 43.6 |
| ss_cold | 0.96 | 2.20 | 4.20 | 8.13 | 18.4 |
| ff_hot | 41.9 | 75.4 | 117.7 | 184.6 | 338 |

We hold 21.7 nA, the point at VBN = 175 mV at tt. Then sf needs 82 mV and fs about 0.28 V,
ss_cold keeps 0.85x at full forward bias, and ff_hot runs 1.93x even with no bias. A tt point
just above sf's zero-bias current (12.4 nA), as the plan first put it, would need VBN at 0 at
sf, and an NMOS-only output cannot reach that against its own native pull-up (its floor there is
25 to 30 mV, about +20%).

The kit scales the 01v8 corner shift with geometry (its delvto carries factors in 1/L, 1/W and
1/(W*L)), and the native nfet_03v3_nvt shifts more than the 01v8 (at ss / sf, at constant
current: 36 / 74 mV for W = 1, L = 0.9, against 16 / 28 mV for the timing NMOS). Natives have
models only for L from 0.5 to 0.908 um, so nA currents need series stacks.

### NDBB
An NMOS-only circuit has no current mirror toward VDDL: every pull-up is an NMOS whose source
is the node it drives, so a loop that compares the timing NMOS's current with a reference ends
up following the natives (a replica-loop prototype did exactly that: VBN rose at sf and ff). The
NDBB is therefore an open chain whose native shifts cancel by type: a 32-native follower stack
over a long 01v8 sink, a 01v8 input against a 24-native zero-VGS load, and a 219 um nfet_01v8
well driver against an 8-native zero-VGS load. The follower passes the native shift divided by
its length, each zero-VGS load multiplies by 1/(n-1), and with one native width the native terms
sum to about zero; what is left is the driver's 01v8 shift times the last stage's gain, about
3.4 times the timing NMOS's own shift. Stages 1 and 2 return to ENLB, so with ENLB high they
float to VDDL and the driver holds VBN at VSS. Sizes come from a seeded search over operating
points with the bench's well load in the deck.

ndbb_dc, schematic (`signoff sim signoff/gridos.toml ndbb_dc --corner C --schematic`; ss and ff
at 27 C through `--at temp=27 --at vcore=0.35`), residual against tt's 21.80 nA:

| corner | VBN (mV) | residual | settle (us) | supply (nA) | disabled (nA) |
|---|---|---|---|---|---|
| tt | 175.6 | 0.0% | 303 | 19.2 | 20.4 |
| ss, 27 C | 232.2 | +5.05% | 730 | 8.6 | 8.3 |
| ff, 27 C | 118.3 | -3.5% | 107 | 45.3 | 45.9 |
| sf | 81.7 | +0.03% | 31 | 95.0 | 90.8 |
| fs | 256.4 | -4.6% | 1367 | 4.8 | 2.9 |
| ss_cold | 289.9 | 0.53x | 1406 | 2.3 | 3.7 |
| ff_hot | 10.6 | 2.05x | 0.3 | 140.8 | 88.2 |

What it misses, and why:
1. ss_cold at 0.53x (plan: 0.65x). The stages cancel any shift common to all devices, as they
   must for the natives, so cooling barely moves VBN. Weighting ss_cold in the search reached
   0.65x but moved ss to +13.5% and fs to +19.8%.
2. Settling of 0.3 ms at tt and 1.4 ms at fs and ss_cold (plan: 50 us). The driver's 1.7 pF of
   gate hangs on a node fed by nA; a shorter driver lost the 5%.
3. Disabled current 3 to 91 nA (plan: 1 nA). With VBN at VSS and every gate at or above VSS,
   the native that lifts VBN has VGS >= 0 and leaks.
4. Supply 95 nA at sf and 141 nA at ff_hot (plan: 50 nA): natives run 7 times their tt current
   there.
5. Drawn, its DC point moves: the extracted NDBB runs the timing NMOS +10.7% at tt and -2.4% at
   fs against the schematic's tt (the driver is folded into fingers and the natives are split,
   and the chain's balance rests on 5 nm of L), so the row ndbb_hold misses with the layout.

Third attempt (ndbb_hold with the layout): the extracted shift came from the layout, which drew
the 219.25 um driver as 50 fingers of 4.385 um (the smallest count that divides W on the 5 nm
grid), XP2 as 3 x 6.82 and XP1 as 2 x 7.67. The kit's nfet_01v8 bins by finger width, and at the
same bias the 50 fingers carry 12% less than one 219.25 um device; the weaker driver let VBN rise
14 mV. A plain operating-point deck of the schematic written as 50 x 4.385 gave the extracted VBN
of 189.5 mV. Fix: the cell is now written in the fingers the layout draws (every 01v8 device at
most 8 um, one instance a finger: XP1 2 x 7.67/4.815, XP2 3 x 6.82/0.63, XP3 32 x 7.17/0.635) and
re-balanced by a Gauss-Newton search on operating points at five corners. tt's point moved to
VBN 167.8 mV and 20.57 nA.

ndbb_dc, schematic and extracted agree within 0.003 points (`signoff sim signoff/gridos.toml
ndbb_dc --corner C`, with and without --schematic; ss and ff at 27 C through --at):

| corner | VBN (mV) | residual | settle (us), schematic / extracted | supply (nA) | disabled (nA) |
|---|---|---|---|---|---|
| tt | 167.8 | +0.01% | 228 / 256 | 19.3 | 20.4 |
| ss, 27 C | 220.6 | +1.88% | 584 / 643 | 8.6 | 8.3 |
| ff, 27 C | 114.9 | -0.20% | 72 / 85 | 45.6 | 45.9 |
| sf | 76.1 | +1.95% | 2.4 / 20 | 96.2 | 90.9 |
| fs | 250.7 | -3.38% | 1141 / 1244 | 4.7 | 2.9 |
| ss_cold | 280.0 | 0.52x | 1242 / 1335 | 2.3 | 3.7 |
| ff_hot | 10.5 | 2.17x | 9.5 / 6.1 | 140.3 | 88.2 |

These runs were made at 0.35 V for ss_cold and ff_hot (the bench fault under Integration, item 5).
Settling still misses. Z2 is a high-gain node (XP2 against a zero-VGS stack of 24 natives, about
60 pS at fs) that drives 0.46 pF of driver gate, so it creeps with a time constant near 1 ms; ten
times the stage-2 current still leaves about 1 ms, so 50 us needs a low-impedance topology, not a
resize. Disabled current still misses because the stage-3 native sits at VGS = 0 with VBN parked
at VSS, and the port list gives only ENLB.

The first circuit's NDBB (a native divider, an inverter and a native follower stack) settled in
1 to 78 us but left the timing NMOS at +22% at sf, -18% at fs and 0.23x at ss_cold, and drew
18 to 1208 nA disabled (ndbb_dc of this revision run on it, schematic). With the new NDBB the
converter's benches see VBN move by about 4 mV during their first 16 us from the operating
point, because the ring's switching shifts the wells' equilibrium and the driver answers in
hundreds of us; each bench now waits 16 us before it counts edges.

### PDBB
Rebuilt in the third attempt. The sensor is a gate-on-source short lvt PMOS, whose current moves
50 to 100 times more over corners than an on device and moves the same way with cooling as with a
slow corner (per um at VSD = VDDL: lvt L = 0.35 at VSG = 0 carries 0.009x of tt at sf, 54x at fs,
0.005x at ss_cold and 84x at ff_hot; an on lvt L = 1 carries 0.047x, 9.1x, 0.034x and 12.2x).
Stage 1 sets X with a long gate-on-VSS device (XT1, 0.42/8) against that sensor (XB1, 1.28/0.35,
its body on its source), so X sits near VDDL at the slow corners and near VSS at the fast ones.
Stage 2 (XT2 against a long gate-on-VSS load) and stage 3 (XTQ against XBQ) make Y and a lower
copy Q, and the output pair (XT3 on X, XB3 10/0.4 with gate and body on Q) drives VBP. Three
small ENL-gated pull-ups park Y, Q and VBP at VDDL when disabled.

pdbb_dc, schematic (`signoff sim signoff/gridos.toml pdbb_dc --corner C --schematic`), core
pfet_01v8_lvt W = 4, L = 1 against tt's 127.14 nA; the first circuit's figures in brackets:

| corner | VBP (mV) | residual | settle (us) | supply (nA) | disabled (nA) |
|---|---|---|---|---|---|
| tt | 223 (226) | 0 | 157 | 1.55 (28.6) | 2.72 (276) |
| sf | 111 (204) | -87.6% (-93%) | 2152 | 0.026 (0.64) | 0.064 (17.5) |
| fs | 309 (256) | +582% (+728%) | 0.2 | 48.2 (481) | 63.6 (1267) |
| ss_cold | 116, still drifting at 6 ms | -91.6% (-96%) | none | 0.010 (0.55) | 0.037 (11.1) |
| ff_hot | 302 (255) | +901% (+1064%) | 0.2 | 80.4 (772) | 113 (1837) |

The fs-to-sf current ratio of the core PMOS fell from about 118 to 55 (an ideal generator gives
22). What failed on the way: stage 1 fed from ENL drew 0.9 nA through the enable buffer, whose
pull-up sagged 23 mV, and VBP rose to 330 mV at tt in the converter (fix: stage 1 on VDDL); a
PMOS pulling X to VSS when disabled parks only at a log-level low (fix: the pull-ups); a shorter
XB3 reached 77 mV at sf but pulled fs to 282 mV and drew 45 nA (L = 0.4 is the compromise); a
gate-on-VSS second stage alone left Y 130 to 180 mV high at the slow corners (fix: stage 3).

It still misses: its fast-corner current (48 to 113 nA, the leakage of XB3 at VSG near zero and
of the long loads), settling at the slow corners (pA of tail current there), the low end (VBP
111 to 116 mV at sf and ss_cold, not near VSS), and its rail sensitivity (VDDL -10 mV moves VBP
+52 mV at tt, the wrong way). Its tt point moves strongly with XB1's width (1.2 to 1.4 um moves
VBP from 141 to 270 mV), so mismatch is a risk.

Settling, attempts 2 to 4 (2026-12-24). pdbb_dc on the drawn cell first (`signoff sim
signoff/core.toml pdbb_dc --corner C --samples 0 -j 1`): tt 216 mV, settles in 177 us; sf 109 mV,
4437 us; fs and ff_hot 0.2 us; ss_cold still drifting at 6 ms (about 127 mV). The rest were probe
decks outside the project: pdbb_dc with the cell swapped in, which gives the schematic baseline
exactly, and seeded size searches over the five corners.

The load sets what is needed. With the output pair driven from an ideal gate at ss_cold, VBP
settles in 295, 145, 88 and 15 us for 0.06, 0.10, 0.19 and 0.96 nA of standing current in the
pull-down at the final point, so 50 us needs about 0.3 to 0.5 nA into roughly 0.25 to 0.3 pF.
The cell carries about 20 pA there (70 pA at tt, where 0.25 pF x 26 mV / 70 pA predicts about
150 us and 157 us was measured). At VBP near 116 mV that current needs XB3's gate within about
30 mV of VSS, and every um of such a device leaks 22 nA at fs, so 2 to 3 um uses the whole fs
budget. Q sits at 100 to 115 mV at the slow corners instead, and XB3 runs at a VSG of about 10 mV.

| attempt | change | best figure | why it failed |
|---|---|---|---|
| 2 | size search on this topology, with optional Q-gated and tt pull-ups (400 tries) | tt 223 mV in 167 us, sf 1792 us, ss_cold 4302 us | no standing current at the slow corners; a local minimum |
| 3 | pull-up on VBP gated by X, then Q, first for tt; then a feedback pull-up on Q under hard current caps | tt 41.6 us with fs at 59.7 nA, ff_hot 101 nA and 3.6 nA disabled (over); under the caps tt 102 us, sf 1577 us, ss_cold 4022 us | a pull-up that adds current at tt carries 10 to 20 times as much at fs and ff_hot, and about 400 times when gated by X |
| 4 | an ENLB port: X, Y and Q always on, XB3 isolated by a PMOS on ENLB, a Q-gated pull-up on VBP | sf 44 us, ss_cold 106 us, tt 24 to 76 us, but VBP at 175 to 183 mV at the slow corners (111 to 116 before); searches that held the DC points gave sf 313 to 382, ss_cold 789 to 834, tt 91 to 108 us | Q does not reach VSS at the slow corners, so the standing current and the low VBP exclude each other |

Why ENL alone cannot do it: a PMOS switched by the active-high ENL is on while disabled, so a
gate that must fall at enable has to be pulled down by another PMOS, and the chain ends in a
gate-on-VSS device. Near VSS that device gives 0.046 nS/um at ss_cold, yet at VDDL, where it sits
while disabled, it carries 682 nA/um at tt; pulling even 10 fF to within 5 mV of VSS in 10 us
takes about 90 um of it, about 60 uA disabled against 2.7 nA. The cell is left as it was, and
pdbb_settle stays open after these attempts.

## Layout of the core

layout/core.py draws gridos_ring, gridos_ndbb and gridos_pdbb from their subcircuits in cells/,
so a changed netlist is drawn again by `make layout` (about 5 s). Devices are grouped by type
and body net: NMOS on VBN in one p-well inside deep n-well (tapped to VBN, with an n-well ring
on VDDL), PMOS on VBP in an n-well tapped to VBP, devices on VSS in the substrate (only VSS taps
it), PMOS on VDDL in an n-well on VDDL. One NMOS row and one PMOS row face each other across a
channel; devices in series or on a common node share diffusion; the order along each row comes
from a search with fixed seeds that shortens the estimated wire, starting from the netlist's
order. Each signal net has one metal2 track spanning only its own terminals, and metal3 spines
carry the supplies and bodies. Like pairs of L >= 0.5 um are drawn interdigitated with end
dummies where their ends sit on a rail; none of the present ratio pairs is a like pair of equal
L, so they sit side by side. Drain and source strips are contacted over their last 1.5 um only:
at these currents the extra diffusion resistance drops microvolts, and it takes about 3 fF off
OUTA and 4 fF off MB.

Failures met while drawing, each fixed:
1. A first channel router ran one metal2 track per net across the whole cell and a metal3 spine
   per net. The extracted ring ran at 512 kHz against 995 kHz on the schematic (ring_load at
   tt, `signoff sim signoff/gridos.toml ring_load --corner tt`, with and without --schematic);
   OUTA, SX, SY and MB each carried 34 to 39 fF of wire. Fix: tracks trimmed to their terminals,
   spines for supplies only, one row a kind, placement by search: 4.6 to 6.8 fF on those nets,
   and 840 kHz extracted against 995 kHz on the schematic at that point.
2. DRC: mcon rows longer than their licon rows (ct.4), mcons on strips with no metal1 (m1.4),
   a dummy's gate contact 0.20 um from p+ diffusion against 0.235 (licon.9, psdm.5a), via-stack
   pads of 0.28 um failing the metal2 via enclosures (m2.5, via2.4a). Each fixed in the script.
3. A native stack first taken for a matched pair was interdigitated, which broke its shared
   nodes; interdigitation now applies to pairs only.

## Integration

Failures met when the blocks were put together, oldest first.

1. With the top level together, VBN sat at 30 mV instead of the 169 mV that ndbb_dc shows, and the
   ring ran at 340 kHz. Cause: the kit's pw2dn well diode in cells/wires.spice conducts toward VSS
   in ngspice far from its reverse-biased use. Fix: each well's capacitance is now the junction of
   an off MOSFET with the well's diffusion area, as in the generator benches. VBN then read
   169 mV in circuit and the ring 630 kHz at tt.
2. The level shifter gave extra output edges (2 to 25 ns pulses, about one in ten periods at tt)
   when driven from the ring. Cause: the ring's nodes that it took (SX, then SY) ramp over 150 to
   300 ns, and the shifter's latch bounced while its input was still rising, with its off side's
   mirror leakage lifting the pulse node. Fixes: the shifter is driven by a buffered pair SP, SN
   (two sharpening stages and an output pair with L = 0.5 pull-ups); the pulse-node holds are 3 um
   and the pulse-node clears L = 2, so the latch settles before they act. At tt the output now
   gives one edge per ring edge (25 of 25 over 40 us); at sf and ff_hot it still gives extra edges.

3. ring_load read VCTRL at 0.14 V (0.27 V on the first circuit), far from the follower's 0.98 V.
   Cause: the bench left the wire loads' FOUT port and two well nodes on capacitors alone, so the
   operating point was singular, gmin stepping failed, and the transient fallback started the
   3.2 pF decap near VSS. Fix: those ports tied to real nodes; the same floating FOUT was removed
   from st_dc. ring_load then read VCTRL 0.98 and 1.37 V.
4. With the new NDBB, mid at tt drifted by 3.7% over its first 16 us from the operating point:
   VBN fell 4 mV as the ring's switching moved the wells' equilibrium, and the NDBB answers in
   hundreds of us. Fix: the converter's benches count edges only after 16 us, and end themselves
   once they have enough (at most 60 us).
5. Every bench declared `.param vcore=0.35` after the corner's own header, and ngspice keeps the
   last definition, so ss_cold ran its core rail at 0.35 V instead of 0.34 V and ff_hot at 0.35 V
   instead of 0.36 V (a two-line deck with both definitions prints 0.35 V). Every ss_cold and
   ff_hot figure before this fix was made at 0.35 V. Fix: the benches take vcore from the corner
   alone. mid at ss_cold then ran at 105.6 kHz against 386 kHz at ss, 27 C (extracted core,
   the second circuit), so mid's and ring_load's caps rose to 200 us.
6. The model's fit first read OUTA's level when SY rose, but by then OUTA sits at the rail (the
   mirror has run out of drain), so every corner's level read 0.35 V. The charge phase now ends
   when SX falls, at the trigger's own trip. ring_load also measured its periods in the first
   10 us, before the wells settle under the switching (item 4), and read 4.6% fast against mid at
   tt; it now waits 16 us as well.

7. rail_edges read one edge error at tt and at ss_cold (same run) with no extra or missing FOUT
   edge: the ripple bench paired FOUT's rising edges with SP's rising edges, which come 0.24 of a
   period after them, and the record ends within 2 us of FOUT's last edge, so SP's last edge was
   cut off. Fix: FOUT's rising edge is paired with SP's falling edge (the shifter's output rises
   as SN rises), and a window edge whose pair the record's end may have cut is dropped
   (measure.edge_errors; three cases in tests/cases, ripple_pair_*.txt). On that run's records
   the count is 0 at every corner.

8. The clean-clone `.ci/run` of commit 7643ec3 found ripple and railstep at ss_cold with 10
   rising edges in their 60 us (11 needed), where the run before had just 11: ss_cold runs near
   175 kHz. Fix: both run up to 100 us, as tuning does; they still end themselves at the other
   corners. ripple at ss_cold then gave 0.27% and no edge error, railstep 29.9%
   (`signoff sim signoff/gridos.toml BENCH --corner ss_cold --samples 0 -j 1`).

9. The clean-clone `.ci/run` of commit cc5bd31 (docs and pending text only after 236153f) failed
   once: in the model bench at ss_cold, ngspice stopped the whole-converter deck (mid) at the
   start of its transient with "Fatal: Pclm = -0.00102272 is not positive" for bin 41 of the
   follower's pfet_01v8 XMB12, so agreement and model_linearity had no value at ss_cold and the
   varactor fault could not be judged. The same deck, byte for byte apart from its folder, passed
   in the clean-clone run of 236153f and again when run alone afterwards (no Fatal in either), so
   the parameter check's outcome is not repeatable; its cause was not found then. The failed
   run's mid.log opens with "No compatibility mode selected!", where every good log reads
   "Compatibility modes selected: hs a". The model bench starts its three decks (mid, charge,
   ring) on threads in one folder, and each rewrote the folder's `.spiceinit` as it started, so
   mid's ngspice read it while another thread had just truncated it. Without ng_nomodcheck the
   kit's BSIM4 bins hit their parameter check, and without hsa its parameters read differently.
   Fix: the start-up file is written to a temporary name and swapped in whole, and the model
   refuses a log without the hsa mode (two tests in tests/test_model.py).

10. The converter benches that judge edges through the shifter were run again with the time
   step cut tenfold (`make stepcut`, which copies the project into build/stepcut and cuts the
   step of one deck's tran line; extracted core, 2026-12-24), each at one corner:

   | bench, corner | step | figure at the bench's step | figure with the step cut |
   |---|---|---|---|
   | mid, tt | 2 ns -> 0.2 ns | 619.58 kHz, swing 100% | 619.66 kHz, swing 100% |
   | ripple, tt | 1 ns -> 0.1 ns | shift 0.19%, 0 edge errors | shift 0.02%, 0 edge errors |
   | startup, ff_hot | 10 ns -> 1 ns | 11.07 us | 6.49 us |

   The left column is the clean-clone run of commit a55ebef. mid's frequency moved by 0.01% and
   no edge was added or lost. startup's figure moved by 4.6 us, although its verdict did not: a
   10 ns step is about 2% of an ff_hot period (0.52 us), two thirds of the 3% band that start-up
   is judged by, so its edges are placed too coarsely for that band and the bench reads late. At 1 ns the run took about 48
   minutes at ff_hot alone (6.4 at 10 ns), which CI cannot carry, so startup keeps its 10 ns
   step and this shift stays listed in signoff/pending (step_cut_check).

## Level shifter and enable buffer

gridos_ls is now the Wilson-mirror level shifter of the specification, with nfet_01v8_lvt inputs
whose bodies sit on VBN in the core p-well (a new port): at ss, 0 C an lvt input with its body on
VSS carries 1.2 nA/um at 0.34 V of gate drive, against 12 nA/um with its body at VDDL. INA takes
the ring's short pulse (SN, high during the reset) and pulls the Wilson's input node A down, and
the mirror (fixed 1:4) charges X at two to three times the input current; INB pulls X down once
A has risen and cut the mirror, so both parked states draw only leakage. X drives a VDDH Schmitt
buffer whose two sides are starved by diodes while X ramps (the feedback stage shorts the diode
of the side that holds the output), then a tapered output into the dfrtp_1 clock pin and 10 fF.

ls_edge, schematic, every corner (`signoff sim signoff/gridos.toml ls_edge --corner C`, run of
2026-12-24); the clock runs at the ring's planned rate for the corner's temperature:

| figure | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| clock (kHz) | 1700 | 500 | 4000 | 1700 | 1700 |
| delay rise / fall (ns) | 34.5 / 205 | 242 / 1274 | 11.2 / 47.6 | 47.2 / 169 | 56.9 / 244 |
| power with its load (nW) | 334 | 77 | 1189 | 320 | 383 |
| crowbar rise / fall (fC) | 5.8 / 29.1 | 4.2 / 29.9 | 17.1 / 45.8 | 4.4 / 32.4 | 10.8 / 36.7 |
| Schmitt hysteresis (mV) | 924 | 1020 | 922 | 1047 | 877 |
| edge errors: 25% clock, 10% pulse, ripple, overlap | 0 | 0 | 0 | 0 | 0 |
| edge errors, 50% clock | 0 | 24 | 0 | 0 | 0 |

Cutting the maximum step from 0.5 ns to 0.05 ns changed no edge count at tt, sf, fs or ff_hot
and moved delays by at most 0.6 ns (shortened runs, plain ngspice outside the project); at
ss_cold the step was cut to 0.1 ns only. Eight mismatch samples at tt gave no edge error on the
ring's duty, but one drew 366 nW (budget 350 nW) and one missed every edge of the 50% clock. The
50% clock at ss_cold misses because the falling edge relies on the mirror lifting A with INB's
current (26 nA at ss_cold's VBN); the ring's SN is high only during the reset, so the converter
does not use that duty. With the NDBB of the third attempt (VBN 271 mV at ss_cold) the 50% clock gives no edge error at
ss_cold either (`signoff sim signoff/gridos.toml ls_edge --corner ss_cold`, 2026-12-24: delays 215 /
806 ns, 79 nW at 0.5 MHz), so ls_edge now has a row, ls_edges, that holds the sum of its five
cases' edge errors at zero at every corner. Run at all five corners when the row was added
(`signoff sim signoff/gridos.toml ls_edge --corner C`, 2026-12-24, extracted NDBB), it gives 0 at
tt, ss_cold, ff_hot and fs but 10 at sf, all in the 10% pulse with VDDH ripple (59 ns at the
bench's 1.7 MHz), although that case gave none at sf in the table above. A probe copy of the
deck that wrote the F copy's waveforms shows whole pulses lost: 7 of 12 come through, while the
same pulse without ripple (copy C) gives all 12, so the ripple's phase decides whether X charges
through the slow PMOS mirror within 59 ns at sf. Fix: the mirror's diode MPM from 1.68 to
2.52 um (1:6 against MPA), so MPX charges X at a larger multiple of INA's current. Widening INA's
input instead (9 or 12 um) lost every edge of both 59 ns pulse copies at sf (48 edge errors);
its cause was not looked into. With the 1:6 mirror ls_edges gives 0 at every corner (`signoff sim signoff/gridos.toml
ls_edge --corner C`, 2026-12-24): delays 32.5 / 230 ns and 344 nW at tt (34.5 / 205 ns and 334 nW
before), 47 ns rise at sf, 205 / 919 ns and 83 nW at ss_cold, 14.8 / 85.5 ns and 1212 nW at
ff_hot, 54 / 262 ns and 385 nW at fs. In the converter at tt the shifter gives one FOUT edge per ring period
(mid at tt: 769 kHz, full swing; ripple at tt: no edge error; power at tt 0.339 uW, each from
`signoff sim signoff/gridos.toml BENCH --corner tt` after the last change).

Failures met, each with its fix:
1. A six-transistor Schmitt buffer at L = 1 put 10 fF on X and drew up to 13 uA while X ramped
   (600 to 800 nW in all). Fix: diode-starved sides switched by the feedback stage.
2. Equal inputs with a 1:1 mirror missed the 59 ns short pulse at fs: X rose at 25 mV/ns and the
   trip sat near X's top. Fix: INA 1.5 times INB, a 1:4 mirror, an hvt input PMOS in the buffer.
3. A mirror ratio switched by the output state met power and the 50% clock, but oscillated when
   both inputs were high (extra FOUT edges at sf in the converter). Fix: a fixed ratio, which
   costs the power and the slow falling edge above.
4. The ring's first buffers gave SN and SP a 0.27 V pulse: SY is high only for the reset, about a
   fifth of the period, and their lvt NMOS (W = 1 and 2) could not follow it. Fix: NMOS of W = 8
   and 4 in the buffers, so the pulse reaches both rails.

The enable buffer is the first circuit's.

## Model

gridos/model.py follows the ring's period as one charge phase and the loop's fixed delays:

    t_charge = (Q_var(VCTRL, V_start -> V_top) + C_par (V_top - V_start)) / I
    f        = 1 / (t_charge + t_rest)

At each corner its command bench runs, through the corner's own header and netlist:
- a charge deck: the varactor pair on the real follower, OUTA ramped from VSS to 1.2 VDDL, at
  seven inputs (91 in `make model`), which gives Q_var against OUTA's level and VIN;
- ring_load at both input ends: the period, the charge phase (SY falling to SX falling), OUTA's
  level where the reset lets go (V_start) and where SX falls (V_top);
- mid, the whole converter, beside them.

I and C_par come from the two ring runs: t_charge I - C_par (V_top - V_start) = Q_var at each end,
with Q_var from the same corner's charge deck, so no capacitor is taken at its nominal value
(DR9). t_rest is the mean of period minus charge phase. V_start and V_top between the ends are
interpolated in VIN. The bench prints f_mid_model_khz against mid's f_mid_transistor_khz and
model.agreement_pct. The period-jitter estimate comes from .noise of the timing stage with OUTA
held at VSS (its current into a source, through a current-controlled voltage source): the
charge noise over one charge phase, the integral of S_I(f) (sin(pi f T)/(pi f))^2 from 1 kHz,
over I. It is an estimate: ngspice has no periodic noise analysis, and the stage's noise is taken
at the start of the ramp, not along it.

Failures met:
1. The first fit read OUTA's level when SY rose, where OUTA had already reached the rail, so
   every corner read 0.35 V. Fix: V_top is read where SX falls (Integration, item 6).
2. Mismatch samples set with `.option seed` after the corner's header were not taken: the header
   sets its own seed. Fix: the record writes the header anew with the mismatch switch on and each
   fixed seed (11 to 18).
3. With OUTA between the trigger's trips, the noise deck's operating point could settle in either
   state, and a nodeset did not hold it. Fix: OUTA is held at VSS, where SX is high and SY low
   for certain.

tests/test_model.py checks the equations on a case with a known answer (a linear charge and a
constant current give the period exactly; a factor of 2 or a swapped sign fails), the worst
corner picked right from unequal values in both orders, and missing, garbled or non-finite bench
output failing with an error that names it.

## Counter

rtl/gridos_counter.sv raises EN on start, waits 7 reference cycles (213.6 us, past the 200 us
start-up), and opens a gate of 256 reference cycles (7.8125 ms, 128 Hz a count) that a two-flop
synchroniser carries into the FOUT domain, where a 16-bit counter counts FOUT's rising edges.
When the synchronised gate closes, the FOUT domain toggles a flag; the reference domain
synchronises the toggle, takes the frozen count as the code, raises valid and only then drops
EN, so FOUT runs until its domain has finished. The gate's two edges each move to a FOUT edge
after the synchroniser, so the code is f times the gate time within one count.

tb/gridos_counter_tb.sv drives it from a converter model (silent for 20 us, 30% fast until 150
us, then at the model's frequency, drifting against the reference) at every corner and both
input ends from tb/model_frequencies.txt (written by `make model`), twice each, plus 5 MHz and
40 kHz, and checks EN's sequence, the gate's length, the toggle, and the code against both the
bound and the edges it sees inside the gate. tb/gridos_counter_reset_tb.sv checks that no output
is unknown from reset on. flow/run.sh takes the RTL through the kit's stock OpenROAD flow on
sky130hd and times the routed design at the slow and fast corners with a 5% derate.

The trial runs of the counter's first cut and their logs did not survive the machine's restart,
so its failures are not recorded here.

Slips that counter_sim does not catch, tried on a copy of rtl/ and tb/ (tb/run_bench.sh, 2026-12-24):
the gate synchroniser's second stage dropped (gate_synced taken straight from gate) and the
toggle synchroniser's second stage dropped both give failures = 0 over 253 checks. A zero-delay
logic simulation has no metastability, so a synchroniser's depth is invisible to it.

The crossings are therefore checked on the netlist: tb/run_cdc.sh synthesises the RTL with Yosys
(read_slang, proc, flatten, opt, opt_dff) and tb/cdc_check.py follows every flip-flop's data and
enable cone back to flip-flops of the other clock. A single bit must enter a first stage straight
from its source flop, and that stage must feed one flop of its own clock and nothing else; a bus
may cross only into a register whose load enable is built from such synchronised flags. On the
counter it finds three crossings (the gate, the toggle, and the count bus loaded under the
synchronised toggle), all synchronised; with the gate's second stage dropped it counts one
unsynchronised crossing, and with the toggle's dropped two (the toggle, and the code bus whose
enable is then no longer a synchronised flag) (`signoff sim signoff/gridos.toml counter_cdc`, on
the counter and on copies with each slip, 2026-12-24). The row counter_cdc holds it at zero and
the planted fault tests/faults/gate_sync_single_stage.patch is caught by it. What it cannot see:
the reset's release (reset_n has no synchroniser in either domain), the start input (a primary
input has no clock here), whether the bus is really frozen while its enable fires (a property
of the handshake), and the flow's mapped netlist (placement of the two stages, MTBF).

The planted logic fault (tests/faults/counter_early_enable_drop.patch) drops EN as the reference
gate closes, before the hand-back; counter_sim counts failures with it applied.

## Results of the second revision

The third revision's figures are in Attempts at missed limits (attempt 3) and in README.md.
`signoff run signoff/gridos.toml` of 2026-12-24 (25 minutes on 8 cores), core extracted, the
rest schematic, before the shifter's mirror ratio was made fixed (that change moved the power
at tt from 0.328 to 0.339 uW and mid at tt from 770 to 769 kHz):

| row | limit | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| function (swing) | >= 90% | 100% | no value | 100% | no value | 100% |
| mid-scale f (kHz), 27 C | | 770 | no value (ss) | 1112 (ff) | about 212 | 928 |
| tuning span (kHz) | >= 200 | 142 | no value | 464 | 25 | 183 |
| INL | <= 8% | 4.0% | no value | 4.4% | 4.3% | 3.5% |
| reversals | 0 | 0 | no value | 0 | 0 | 0 |
| start-up (us) | <= 200 | no value | no value | 79.9 (120 us run) | no value | no value |
| rail rejection | <= 3% | 0.07% | no value | 0.02% | 0.00% | 0.20% |
| rail edges | 0 | 0 | no value | 1 | 0 | 0 |
| core step (stretch) | <= 10% | 1.7% | no value | 16.0% | 16.7% | 16.9% |
| power (uW) | <= 1 | 0.328 (0.339 after the shifter's last change) | | | | |
| disabled power (uW, own row) | <= 0.01 | 0.104 | | | | |

The clean-clone run after the shifter's last change (commit 29cf1eb) measured ss at 27 C at
386 kHz (-50%), start-up at ff_hot in 4.6 us, and a mismatch sigma/mean of 31% over the twenty
samples at tt: the NDBB's cancellation of native against 01v8 shifts assumes matched devices,
and mismatch undoes it. ss_cold runs near 100 kHz: the NDBB keeps 0.53x of the timing current there, the PDBB gives the
PMOS no forward bias, and the ring's PMOS and lvt NMOS edges are slow at 0 C. sf runs at about
212 kHz for the same PMOS reason.

## Attempts at missed limits

Attempt 1 (all rows): `signoff run signoff/gridos.toml` of 2026-12-23, the first circuit.

| row | figure | change that came next |
|---|---|---|
| tuning_span | 139 kHz at tt, 155 kHz at fs | window and varactor resized with the new ring |
| process_spread_pct | fs +78%; ss and sf under 150 kHz | ring rebuilt so the timing edge ends on the NMOS pair's trip |
| function (corners) | no value at ss_cold, sf, ff_hot | Wilson shifter; benches that end themselves |
| startup | no value at any corner | as function |
| st_high_margin | 54 mV at fs | trigger resized |

Attempt 2 (all rows): `signoff run signoff/gridos.toml` of 2026-12-24, this revision (figures
above). tuning_span 142 kHz at tt, 25 kHz at sf; process_spread_pct fs +21%, ff +44%, sf about
-72%; st_high_margin 41 to 91 mV; st_low_margin 5 mV at ss_cold and 30 mV at sf (extracted; the
first circuit's st_dc read the trips wrong, so attempt 1 has no figure for it); startup 79.9 us
at ff_hot only. The changes that come next:
a PDBB that follows the PMOS (or, failing that, a fixed strong forward bias of the PMOS wells),
an NDBB whose well driver settles in tens of us, and fewer PMOS edges in the loop.

Attempt 3 (process spread, tuning span, the generators' rows): the three changes above, each a
block of its own (the ring's third sizing, the rebuilt PDBB and the NDBB written in its drawn
fingers; sections Ring, PDBB and NDBB). mid with the extracted core, `signoff sim
signoff/gridos.toml mid --corner C --samples 0 -j 1 --out build/trial_C` of 2026-12-24:

| corner | attempt 2 (kHz) | attempt 3 (kHz) | against tt |
|---|---|---|---|
| tt | 769 | 627 | |
| ss, 27 C | 386 | about 456, still drifting 0.07% a period after 46 us | about -27% |
| ff, 27 C | 1111 | 828 | +32% |
| sf | about 212 | 349 | -44% |
| fs | 924 | 844 | +35% |
| ss_cold (own rails, 0.34 V) | 106 (with the bench fault fixed) | about 180, still drifting | |

The worst corner moved from sf at -72% to sf at -44%, and fs went from +20% to +35%. What is
left is the PMOS: the lvt PMOS's sf-to-fs ratio at 0.35 V (55 with the new PDBB, 22 with an ideal
one) against PMOS edges that still carry 13% of the period at tt, which the fs leakage of any
wider or shorter PMOS forbids.

Attempt 3, all rows: `signoff run signoff/gridos.toml` of 2026-12-24 in the work tree, extracted
core, the three changes above:

| row | limit | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| function (swing) | >= 90% | 100% | no value (mid still drifts when it stops) | 100% | 100% | 100% |
| mid-scale f (kHz), 27 C | | 627 | no value (ss: about 456, drifting) | 828 (ff) | 349 | 844 |
| tuning span (kHz) | >= 200 | 129 | no value (10 edges in 60 us) | 393 | no value (FOUT stopped, see Ring) | 147 |
| INL / reversals | <= 8% / 0 | 5.4% / 0 | no value | 4.6% / 0 | no value | 3.7% / 0 |
| start-up (us) | <= 200 | not settled in 80 us | not settled | 8.5 | one FOUT edge | not settled |
| rail rejection | <= 3% | 0.00% | 0.21% | 0.04% | 0.03% | 0.14% |
| rail edges | 0 | 1 (bench fault, Integration item 7) | 1 (the same) | 0 | 0 | 0 |
| trip margins V_M- / V_M+ headroom (mV) | >= 104 | 160 / 87 | 54 / 58 | 242 / 75 | 73 / 106 | 236 / 44 |
| NDBB hold | +/-5% | 0.0% | +1.9% (ss, 27 C) | -0.2% (ff, 27 C) | +2.0% | -3.4% |
| agreement (model) | <= 5% | 3.2% | 2.7% | 1.7% | 2.2% | 4.2% |
| model INL | <= 8% | 4.2% | 4.0% | 3.5% | 3.0% | 6.2% |
| power / disabled (uW) | <= 1 / 0.01 | 0.283 / 0.0090 | | | | |
| core step (stretch) | <= 10% | 5.8% | 29.0% | 14.4% | 12.2% | 13.3% |
| mismatch (stretch) | sigma/mean <= 5% | 47% over 20 samples | | | | |

Met for the first time: the NDBB hold rows, power_off (9.0 nW, from 104), rail rejection at every
corner, the agreement and the counter rows. Two faults that this run
showed were mended after it, and neither is counted as an attempt: the ring's S1 pull-up (Ring,
third sizing), after which tuning at sf gave 45 kHz of span, 0 reversals and 4.5% INL, and at
ss_cold, with the tuning bench's cap raised from 60 to 100 us, 27 kHz, 0 reversals and 3.6%
(`signoff sim signoff/gridos.toml tuning --corner C --samples 0 -j 1`); and the ripple bench's
edge pairing (Integration, item 7).

The clean-clone `.ci/run` of commit 236153f (2026-12-24, 1050 s, both configurations SIGNOFF
OPEN), with both mended, gives every row a figure at every corner except function at ss_cold
(mid still drifting when it stops), start-up at all but ff_hot, and the PDBB's settling at
ss_cold. Against attempt 3 it moved tuning span to 126 / 25 / 390 / 44 / 138 kHz (tt, ss_cold,
ff_hot, sf, fs), met reversals and INL (3.9 to 5.2%) and both ripple rows at every corner, and
left mid at 620 kHz at tt, 338 at sf and 830 at fs. The table is in README.md.

The clean-clone `.ci/run` of commit d159be6 (2026-12-24, 1257 s, both configurations SIGNOFF
OPEN), after the level shifter's mirror went to 1:6, the model's start-up file was mended and the
rows ls_edges and counter_cdc were added, gives the same open rows with the same figures to
within 1 kHz of span, and start-up at ff_hot at 9.2 us (11.1 before); ls_edges and counter_cdc
are met.

The clean-clone `.ci/run` of commit f046615 (2026-12-25, 2752 s, both configurations SIGNOFF
OPEN), after the follower's tail and window changed (Follower and varactors), gives INL 3.9 to
5.2% at the five corners and 7.5% on the new row linearity_ff_cold, agreement 1.6 to 3.6%, the
model's INL 2.5 to 7.3%, power 0.301 uW, start-up at ff_hot 7.7 us, a mismatch sigma/mean of
28%, all five planted faults caught, and the tuning span about 5% lower (122 kHz at tt, 376 at
ff_hot, 25 at ss_cold). The other open rows keep their figures. README.md and the datasheet
quote that run.

After three attempts these rows stay open with their best figures in signoff/pending:
process_spread_pct (-44% at sf; no figure at ss, where mid still drifts when it stops), tuning_span (its span
follows the same edges), function at ss_cold (the PDBB settles in ms there), startup (the
generators settle in 0.3 to several ms), st_high_margin (the trigger's rising trip, sized three
times), and in the core's configuration ndbb_settle (a high-gain node on nA in the NDBB).
st_low_margin and ring_low_margin have three recorded figures since the trigger's fourth sizing
(section Ring: it met them and was not kept, as it moved fs to +50%), and pdbb_settle has four
attempts since the settling search (section PDBB: 50 us needs standing current at the slow
corners that a PMOS-only stage switched by ENL cannot give). All of them stay open.

## Crossings

`make crossings` runs each block's shortest bench once at slow and cold (ss_cold: ss, 0 C,
1.62 V, 0.34 V), fast and hot at low supply (ff_hot_low: ff, 70 C, 1.62 V, 0.34 V), and the
passives against the transistors (ff_rc_high: ff, 70 C, res and cap high; ss_rc_low: ss, 0 C,
res and cap low), from signoff/crossings/crossings.toml, every block as its schematic, and the
tuning bench where varactor_cv's prediction of the linearity passes 8%. Run of 2026-12-24 on the
third sizing (the cells of commit a55ebef, unchanged since; the first run, on the second revision, found the same
misses and a ring too slow to give a figure in 60 us):

| bench | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| st_dc V_M+ / V_M- (mV) | 273 / 62 | 269 / 233 | 280 / 242 | 273 / 62 |
| ring_load f at 0 / 0.9 V (kHz), PMOS share | 206 / 178, 27.7% | 1883 / 1542, 3.4% | 2318 / 1886, 4.4% | 206 / 178, 27.6% |
| follower_dc VCTRL 0 / 0.9 V (V), headroom (mV) | 0.960 / 1.343, 277 | 0.807 / 1.197, 423 | 0.854 / 1.251, 729 | 0.960 / 1.340, 280 |
| varactor_cv predicted INL | 8.6% | 4.9% | 8.1% | 8.4% |
| tuning span, reversals, INL | | | 428 kHz, 0, 5.4% | 29 kHz, 0, 3.6% |
| ndbb_dc VBN (mV), timing current against tt | 280, -48% | 26, +53% | 10, +117% | 280, -48% |
| pdbb_dc VBP (mV) | still drifting at 6 ms | 279 | 302 | still drifting at 6 ms |
| ls_edge delays (ns), power, edge errors | 215 / 806, 79 nW at 0.5 MHz, 0 | 22 / 98, 703 nW at 4 MHz, 0 | 16 / 79, 1177 nW at 4 MHz, 0 | as ss_cold |
| mid (whole converter) | still drifting when it stops | 1678 kHz, full swing | 2045 kHz, full swing | still drifting when it stops |

Nothing stops working at the crossings that does not already fail at ss_cold or ff_hot. The
slow crossings repeat ss_cold's misses (mid and the PDBB still settling, V_M- at 62 mV, a span
near 29 kHz), and the fast ones run the timing NMOS 1.5 to 2.2 times tt's current, as ff_hot does
(the NDBB can only forward-bias). varactor_cv's predicted INL of 8.1 to 8.6% is pessimistic: the
tuning bench with the passives against the transistors gives 5.4% and 3.6% with no reversal, so
the linearity row holds there. None of these crossings is kept as a row; the misses are listed
in signoff/pending under the rows they share with ss_cold.

The crossings above run fast transistors hot only. The tuning bench at fast transistors and 0 C
with VDDH at 1.98 V missed linearity (10.3%) and is now the row linearity_ff_cold, met since the
follower's tail was changed; at fs, 70 C and 1.62 V it misses with every follower tried (10.7%
with the kept one, listed as linearity_fs_hot). Both are in Follower and varactors.
