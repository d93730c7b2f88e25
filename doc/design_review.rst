Design review
=============

The plan was reviewed before the first circuit (DR1 to DR10), again after it (DR11 to DR21),
and the first circuit's own review added two cases. This table keeps each finding in the
project's words, its severity, the fix taken or the reason for none, the bench, test or run
that covers it, and its state. "Run" names the command whose output the state rests on; the
figures are in doc/design-notes.md, and "extracted" means the core (ring and generators) was
simulated from its drawn layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and state
   * - DR1
     - The generators cannot drive their wells: gate-source-tied loads pass pA and the wells
       settle in ms.
     - High
     - Native nfet_03v3_nvt stacks in the NDBB (its output pull-down is 32 fingers of 7.17 um
       nfet_01v8); the PDBB rebuilt as three PMOS stages on a gate-on-source sensor.
     - ndbb_dc and pdbb_dc with the wells' junction loads, from disabled. Open after three
       attempts: the NDBB settles in 0.26 ms at tt and 1.2 to 1.3 ms at fs and ss_cold (a
       high-gain node on nA drives its output stage), the PDBB in 4.4 ms at sf (drawn) and not
       within 6 ms at ss_cold after four attempts (50 us needs 0.3 to 0.5 nA of standing
       current at the slow corners, which a PMOS-only stage switched by ENL cannot give within
       its fs and disabled budgets), so the converter's benches wait 16 us for the wells and
       start-up misses.
   * - DR2
     - The VCTRL window does not fit both the varactor's C-V and the follower's headroom.
     - High
     - Divider tap at 9 of 21 units (gain 0.419), one follower device near the varactors' L.
     - follower_dc at every corner. Closed on the schematic: VCTRL 0.94 to 1.31 V at tt, 0.99
       to 1.37 V with 254 mV of tail headroom at ss_cold.
   * - DR3
     - Tuning ratio against linearity.
     - Medium
     - The varactor is judged by the predicted INL of f(VIN); window moved off the saturating
       top of the onset.
     - The tuning row: 3.9 to 5.2% at the five corners and 7.5% at ff, 0 C, 1.98 V
       (clean-clone run of f046615). varactor_cv's prediction was not rerun on this follower.
   * - DR4
     - VCTRL is not an AC ground.
     - Medium
     - 3.2 pF MIM decap; varactor B on the reset edge's complement.
     - ring_load (vctrl_ripple_mv, vctrl_shift_mv). Open: 7 to 11 mV pp with a mean shift
       under 1.3 mV (model bench, clean-clone run of f046615); OUTB cancels only the reset edge
       of OUTA's sawtooth.
   * - DR5
     - A single C and swing cannot give the model 5%.
     - High
     - Charge-based model (gridos/model.py): t = (DeltaQ_var(V_start to V_top) + C_par
       (V_top - V_start)) / I plus the loop's delays, Q_var from the varactor pair on the
       follower and the levels, I and C_par from ring_load at the same corner.
     - Agreement row (model bench, extracted core) in the clean-clone `.ci/run` of commit
       d159be6: 3.2% at tt, 3.0% at ss_cold, 1.7% at ff_hot, 2.2% at sf, 3.6% at fs. Closed.
   * - DR6
     - Schmitt ratios sized at the wrong skew.
     - High
     - Six-transistor trigger on the generated bodies; skews named by device.
     - st_dc (slow transient ramp, both ways) at every corner; function row. Open: the
       trigger switches both ways at every corner (extracted), but V_M+ sits 44 to 106 mV under
       VDDL and V_M- at 54 mV at ss_cold and 72 at sf (rows st_high_margin, st_low_margin
       pending). A fourth sizing met V_M- (109 and 125 mV) but moved fs to +50% against tt and
       was not kept.
   * - DR7
     - The settling test passes drifts and stopped rings.
     - High
     - Per-period comparison with a settled converter in the same deck; drift and stop checks.
     - startup bench; tests/test_measure.py. Closed in the measurement code (pytest).
   * - DR8
     - Forward-only bias cannot cover the PMOS corners.
     - High
     - The period is set by the NMOS: the ramp is a mirror of the timing NMOS's current.
     - devices bench; fmid rows; process_spread_pct goal. Open after three attempts: sf -45%,
       fs +34%, ff +32%, ss still drifting when mid stops (clean-clone run of commit d159be6;
       about -27% in the earlier runs).
   * - DR9
     - Model calibration loads move with the cap corner.
     - Medium
     - The ring's two input ends are the calibration loads: their varactor charge is measured
       by the model's charge deck at the same corner, and no capacitor is taken at its nominal
       value.
     - Agreement row at ss_cold and ff_hot: 3.0% and 1.7% in the same run as DR5. Closed.
   * - DR10
     - Benches from EN would cost ms each.
     - Medium
     - Benches start from the operating point and end themselves once they have enough
       fresh edges (stop and resume), with a hard cap.
     - .ci/run prints its wall time: 1257 s on a clean clone of commit d159be6 (8 cores);
       README.md gives each bench's longest run in it. mid at ss_cold stops on its edge count
       while its periods still drift (function row pending).
   * - DR11
     - The trigger's falling trip follows the PMOS.
     - High
     - The timing edge now ends at the rising trip V_M+ (NMOS input against NMOS feedback);
       the falling trip only ends the reset.
     - st_dc at every corner; fmid_sf, fmid_fs. fs is now +35% and sf -44% (extracted,
       attempt 3), set by the PMOS edges and the PDBB, not by the trip level.
   * - DR12
     - The PMOS sets the period at sf.
     - High
     - No PMOS switch in the timing path: the ramp is the timing NMOS's current copied by a
       1:1 mirror, the reset an NMOS.
     - ring_load prints the shares of the period (pmos_share_pct). Open: 14 to 18% at tt,
       not 3%; the trigger's rising SX and the driver's rising SY remain PMOS edges.
   * - DR13
     - The generators do not follow the corners.
     - High
     - NDBB rebuilt as three native stages whose native shifts cancel, written in the fingers
       that the layout draws; PDBB rebuilt on a gate-on-source lvt sensor.
     - ndbb_dc (residual_pct; rows ndbb_hold and ndbb_hold_ss_ff): within 3.4% of tt at tt,
       ss, ff, sf and fs at 27 C, schematic and extracted alike. pdbb_dc: VBP 111 mV at sf to
       309 mV at fs, the core PMOS at -88% and +582% (an ideal generator leaves -79% and
       +360%). Open for the PMOS: process_spread_pct.
   * - DR14
     - The level shifter is not the specified block and adds edges.
     - High
     - Wilson-mirror level shifter with nfet_01v8_lvt inputs, then a starved VDDH Schmitt
       buffer and a tapered output.
     - ls_edge; rail_edges; mismatch samples. Partly closed: the specified block is built and
       gives one FOUT edge per ring period under ripple at every corner (rail_edges 0, clean-clone
       run of commit d159be6); row ls_edges holds ls_edge's five cases at zero edge errors at
       every corner (its 50% clock at ss_cold gives none since the NDBB of the third attempt;
       the mirror was widened to 1:6 when the row found 10 edge errors at sf in the 59 ns
       pulse with ripple). One mismatch sample's power stays open (signoff/pending,
       level_shifter_corners).
   * - DR15
     - The disabled converter draws more than half its enabled power.
     - High
     - Project row power_off tightened to 10 nW; timing NMOS gated by ENL.
     - power bench, row power_off: 9.0 nW at tt with the rebuilt PDBB (clean-clone run of
       commit d159be6). Closed.
   * - DR16
     - A 6% PMOS-timed share cannot be reached with large devices on SY.
     - High
     - DC-gated timing NMOS on a mirror; only the reset NMOS's gate is on SY.
     - ring_load (pmos_share_pct). Open, as DR12.
   * - DR17
     - The six-transistor trigger still passes a third of the PMOS shift.
     - Medium
     - The trip that ends the ramp is the NMOS pair's; the PMOS pair's W and L are set so its
       off current at fs cannot hold SX up.
     - st_dc at every corner.
   * - DR18
     - ss_cold cannot reach 0.65x with the NDBB's tt point at half range.
     - High
     - The NDBB's tt point sits at 176 mV, leaving range for ss_cold.
     - ndbb_dc at ss_cold. Open after three attempts: 0.52x; its stages cancel any common
       shift, temperature included.
   * - DR19
     - A span of 30% of f_mid leaves no room for 8% linearity.
     - Medium
     - Span and INL judged together from varactor_cv.
     - varactor_cv (predicted_inl_pct); tuning and linearity rows.
   * - DR20
     - Power budgets set at the wrong frequency.
     - Medium
     - Power at the input end that draws more; shifter budget 0.35 uW with its load.
     - power row; ls_edge (power_nw at 1.7 MHz, crowbar_fc).
   * - DR21
     - Bench run lengths cannot come from another bench, and start-up grows with f.
     - Medium
     - Benches end themselves after enough fresh edges, with a hard cap.
     - .ci/run wall time. Open: tuning takes 11.5 minutes at ss_cold and sixteen bench runs
       take over 3 minutes in the clean-clone run of d159be6, which took 1257 s in all
       (signoff/pending, bench_time). The benches judged through the shifter were rerun with
       the step cut tenfold (`make stepcut`): mid and ripple at tt hold, start-up at ff_hot
       reads 6.5 instead of 11.1 us (signoff/pending, step_cut_check).
   * - Case 1
     - The disabled follower shorts VDDH to VSS through its source.
     - High
     - NMOS switch on EN in the follower's drain.
     - follower_dc (i_off_0_na, 2 pA); power_off row.
   * - Case 2
     - PMOS skew moves the trigger's trip levels; the devices bench judged the NMOS alone.
     - High
     - The timing ramp ends on the NMOS pair's trip. ring_load prints the period's terms at
       every corner, and the model predicts the period from them (charge phase from the
       varactor's measured charge, the fitted current and C_par, the loop's delays).
     - ring_load and the model bench. The third sizing of the ring was chosen from the terms
       (PMOS share 17.6 to 13.1% at tt); the PMOS share is still above the 3 to 4% that the
       spread needs (doc/design-notes.md, Ring).
   * - Case 3
     - Start-up at four corners documented as "over 80 us"; tt's temperature slope taken to 0
       and 70 C.
     - Medium
     - Written as measured: start-up fails there, so does the first reading; temperature held
       to 17 to 37 C.
     - Documents only; startup stays pending.
   * - Case 4
     - INL 10.3% at ff, 0 C, VDDH 1.98 V: the follower's strong-inversion tail followed VDDH.
     - High
     - Beta-multiplier tail; narrower window placed between 0 C and fs.
     - Row linearity_ff_cold, 7.5%. fs, 70 C, 1.62 V: 10.7% (pending).
