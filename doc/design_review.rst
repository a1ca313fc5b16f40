Design review
=============

The plan was reviewed before any design work by readers who worked concrete failing cases through it, and the plan was corrected after their findings R1 to R10 (Design review of the plan). This page keeps each finding with its fix and the test or run in this project that covers it. Where that test does not exist yet, you can follow the finding under the named row of the pending list that CI prints. A row is dropped from that list only when its test runs and the row is met.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - The current law at node A makes I(M3) the small difference I(M1) - I(Mp) of two currents near 1.5 mA and 1.3 mA. M1 at a VDS of about 0.3 V against its diode at 0.8 V ran 7 to 9.5% low, which left I(M3) at 36 to 118 µA instead of 200 µA. With M1 at 60/1 µm, M3 turned off.
     - A slow servo drives Mp's gate so that a replica of M3 carries the reference current. Its pole lies well below 0.5 GHz, and the servo is part of the reference cell.
     - Not built yet. The bias bench (i3_ua at every corner and crossing, and the 40-sample mismatch run for i3_spread) is pending row ``unbuilt:bench:amplifier_bias``. The servo's loop-gain and step checks have no pending row of their own and are held with the reference under ``unbuilt:schematic:reference``.
   * - R2
     - critical
     - A trim of I1 alone moved fc by only 1.8 to 14% over its range, because gm4 and gds4 rise together in (1 + Rf gds4). The extreme corners need about ±22%, so fc_00 fails at both whatever code is chosen.
     - The trimmed reference sets I(M3) through the servo, and gm3 then moves every code by a similar ratio. I1 stays fixed. A binary MIM bank at node B is not adopted because the specification makes the reference's bias code the trim element, and it remains the fallback if three recorded attempts cannot reach ±5%.
     - Not built yet. The trim-reach run (all 16 codes at tt, ss_hot, ff_cold and the rc crossings, with one code bringing 00, 01 and 10 within ±4%) is pending row ``unbuilt:study:trim_reach``. The trim routine and its out-of-range report are ``unbuilt:trim:routine``. The first sizing study with bench bias (Gyrator core) found one I(M3) per corner that brings codes 00, 01 and 10 within 2.0%, at 0.88 to 1.80 of nominal, with sizes that fail R3 and R6. See also S3 below.
   * - R3
     - critical
     - S21 equals 2 \|Z_A\| / (Zin + 50 Ω) · A_SF. With gm2 + gmb2 = 20 mS, gm2 · ro2 = 25 and 11.3 dB of follower loss, \|Z_A\| must lie between 735 Ω and 1.25 kΩ at every code, corner and trim code. With fixed bias the probe left this window at both extreme corners.
     - A drawn res_high_po shunt R_A of about 1 kΩ at node A sets \|Z_A\| at the centre, and the gyrator's own parallel resistance is made several times higher, so the spread follows the resistor corner. The follower is sized for less loss.
     - Not built yet. zA_XX beside S21 and S11 at the three corners and at trim codes 0 and 15 comes from the rf bench, pending row ``unbuilt:bench:s_parameters``. The rows ``bandamp:spec:s21_00*``, ``bandamp:spec:s21_01*``, ``bandamp:spec:s21_10*`` and the matching s11 rows stay pending. The first sizing study (Gyrator core, Targets not met) could not hold the window at any corner but tt: with R_A fixed, the gyrator's own conductance at the centre still moves by 0.4 mS to 1.2 mS between codes and further with the trim.
   * - R4
     - critical
     - The stack VGS4 + VGS3 + VSD(I1) put node B 66 to 245 mV above VDD at ss_hot with 4 µm lvt devices. With 20 µm devices it left 91 to 152 mV at ss_cold, where I1 needs more than 80 mV at -40 °C.
     - M3 is placed in an isolated p-well with its body on its source, M3 and M4 are wide lvt devices in moderate inversion, and I1 is fixed. A VDS - VDSAT table at codes 0 and 15 gates the amplifier design. A cap_mim_m3_1 level shift in the gyrator loop is the next candidate and would get its own review.
     - The isolated p-well row that M3 needs is drawn by mosrow's iso option, with sample cells sample_iso_lvt_min and sample_iso_lvt_8f signed off in drc, lvs and pex (Primitive library, Sample cells). The rest is not built yet. headroom_mv comes from the bias bench, pending row ``unbuilt:bench:amplifier_bias``. The sizing run at ss_cold and ff_cold is held under ``unbuilt:schematic:amplifier`` and ``unbuilt:study:crossings``.
   * - R5
     - major
     - Equation (13) has no node B term, yet C_B set fc. At Rf = 20 kΩ the peak moved from 4.22 GHz with 1 fF at node B to 1.21 GHz with 0.2 pF, 1.5 to 4.8 times away from the equation over the probes. The off legs at node B change with the code, and 10 fF at node C cost 2.6 to 3.9 dB of S21.
     - C_B is a drawn cap_mim_m3_1 capacitor large against the off legs and switches. Node C has a capacitance budget in fF, and the switch side is chosen from the estimate of each option's capacitance on node C. The analysis adds a three-node model (C_A, C_B, Cgs3) beside equations (8) to (13), and the legs are sized from .ac with the drawn C_B.
     - For the switch side and node C, the estimate bench (benches/selector/estimate.tcl, bench estimate in signoff/bandamp.toml) compares the generator's switch on-resistance and node B and node C capacitance with the extracted selector at tt, ss_hot and ff_cold. The switches face node B, chosen from the generator's estimate, and the extracted node C is 39.4 fF to 40.6 fF at tt over codes 00 to 10, against 46.3 fF to 51.1 fF with the switches at C (Band selector, Switch side). Node C has no budget in fF yet. The gyrator hand analysis (analysis/report.md, ``make analysis``) compares equations (8) to (13) and a three-node model with .ac Zin of the gyrator schematic at codes 00, 01 and 10 and two C_B values at tt: the three-node model is within 2.7% on fc, and equation (13) and the three-node model without C_B fail the 10% bound in every case. tests/analysis.test holds the case without C_B that must fail.
   * - R6
     - major
     - With a large C_B the peak \|Z_A\| reached 48 kΩ and Re(Y_A) fell to -0.48 mS at 0.40 GHz. With 50 fF at node B, S11 reached +2.3 dB. The input resistance can turn negative and the block can oscillate.
     - R_A keeps Re(Y_A) positive. Stability is checked at every code, corner and trim end by gamma_peak and a transient kick.
     - Not built yet. gamma_peak and the kick transient come with the rf bench, pending rows ``unbuilt:bench:s_parameters`` and ``bandamp:goals:spec.gamma_peak``. See also S1 below.
   * - R7
     - major
     - With noiseless bias the noise figure at ss_hot was 8.5 to 10.8 dB over the binding codes, 58% of it from M4. With drawn mirrors and 0.1 pF on their gates, codes 01 and 10 reached 12.3 dB.
     - Noise is budgeted per device from .noise with M4 and I1 as separate lines. gm4 is raised against ω0 · C_A, and each mirror gate gets about 1 pF of decoupling, carried in the area table.
     - Not built yet. Pending rows ``unbuilt:bench:noise_figure`` and ``bandamp:spec:nf_00*`` to ``bandamp:spec:nf_10*``.
   * - R8
     - major
     - A constant-gm core scales as 1/(µR²). Over the crossings its current moved +41% at ss_hot_rclow and -27% at ff_cold_rchigh, and with every branch mirrored from it the supply reached about 4.2 mA. The signed-off corners hide this because their R and MOS shifts cancel.
     - The supply budget is 2.5 mA typical so that the worst crossing stays below 3.5 mA. The common-gate and follower branches are fed so that S11 and current are met together, and the crossings run comes before the corners count as closed.
     - Not built yet. The crossings run of the rf and bias benches is pending row ``unbuilt:study:crossings``, and the supply current is ``unbuilt:bench:supply_current`` with ``bandamp:spec:idd_max*`` and ``bandamp:spec:idd_spread*``.
   * - R9
     - major
     - Halving M2's width raised 1/G only 1.3 to 1.4 times. With a nominal Zin of 54 Ω, S11 went from -17.7 dB to -13.9 dB and still passed. The fault fails only when the nominal S11 is worse than about -15.6 dB.
     - The fault is planted in the schematic and the layout once M2 is sized, and its entry names the S11 row where it fails. If none fails, it stays a listed miss with the S11 reached. Zin is never moved toward the edge to catch it.
     - Not built yet. Pending rows ``unbuilt:fault:cg_half_width`` and ``bandamp:faults:cg_half_width``.
   * - R10
     - major
     - Without the kit's ngspice init, multi-finger devices bin by total width (nfet_01v8 6/0.15 with nf=2 gave 11.4 µA against 107 µA for two separate fingers), and some sizes abort at ff. The first probe figures shifted by up to 3 dB.
     - Every ngspice run uses the kit's init (set ngbehavior=hsa, set ng_nomodcheck). The probes were rerun with it.
     - signoff/bandamp.toml sets both lines in its [spice] init for signoff's runs, and the project's own runs copy the kit's init into the run folder as .spiceinit (lib/spice.tcl). benches/binning.tcl compares the nf form with separate fingers at tt, ss, ff, sf and fs for every sample device size and prints binning.worst_pct. Under signoff it also runs the extracted sample_nfet_16f, whose fingers draw the same current as the bench's own separate fingers. With the init in place the two forms agree at tt, but they part at the other sections by up to 29.6% (16-finger nfet_01v8 at fs, VGS = VDS = 0.9 V, in ``signoff sim signoff/bandamp.toml binning --corner tt``), so five sample sizes are listed misses in tests/misses. Magic extracts separate fingers, so the sign-off simulates the separate form.

Second review
-------------

A second reading of the corrected plan found three further cases by reading alone, and that review simulated nothing. Case S3 was afterwards run on the gyrator probe, and its figures come from the runs in Trim step probe, What was run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - critical
     - An oscillating gyrator passes gamma_peak and every binding RF row. With Z_A = -500 Ω at one corner, ro2 = 1.25 kΩ and gm2 · ro2 = 25, Zin = (1250 - 500) / 26 = 29 Ω, which gives S11 of -11.4 dB and S21 of 10.8 dB. Node A still oscillates, because M2's drain with a 50 Ω source adds only +0.39 mS against -2 mS. Small-signal analyses do not show the growth.
     - The rf bench, when built, runs a kick transient at all four band codes at the chosen trim code and at every corner, with the ports terminated and open. It fails unless the ringing decays.
     - Not built yet. Pending rows ``unbuilt:bench:s_parameters`` and ``bandamp:goals:spec.gamma_peak``.
   * - S2
     - major
     - A reference that never starts passes the start-up bench, because settling is measured against the reference's own final value, which is then its leakage current.
     - The startup bench, when built, settles against the reference current of a live .op at the same corner and trim code. It fails when the current after the ramp is not within 1% of that value.
     - Not built yet. Pending row ``unbuilt:bench:reference_startup``.
   * - S3
     - major
     - Four linear trim bits may be too coarse at ff_cold for ±5% on three bands. By hand, fc follows I^0.313 (+41% for 3 times I(M3) in the gyrator probe), so ±22% needs I(M3) from 0.45 to 1.89 of nominal (a ratio of 4.2). With codes 0 and 15 out of range, 13 equal steps remain. The lowest step raises I(M3) by 24% and fc by 7.1%, which leaves up to 3.5% of error where the low codes are used.
     - The case held in the probe and is worse than the hand figures. At fflo (ff, -40 °C, 1.98 V) the step from code 1 to code 2 (90 µA to 112 µA) moved fc by 8.5% on the 10 kΩ leg and 8.8% on the 100 kΩ leg, and leaves up to 4.2% of centring error (tt gave 8.3% and 8.7%). The exponent is 0.32 to 0.34 over the whole range but 0.37 to 0.38 at the low end. No fix is chosen yet. The gyrator study will settle it by equal-percentage decoding of the four bits or by a fifth bit TRIM4. The port table is not changed in this issue.
     - Open. Pending rows ``unbuilt:study:trim_reach`` and ``unbuilt:trim:routine``. In the probe, whose Rf and node capacitors are ideal, fflo needed only codes 4 and 5 (steps of 4.4 to 5.6%), so whether the drawn block uses the lowest codes at ff_cold is for the trim-reach run to show.
