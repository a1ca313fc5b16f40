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
     - The servo compares a two-finger replica of M3 with node A and drives Mp (Amplifier, Circuit). The bias testbench (bench bias) prints i3_ua at the nominal reference, 176 µA, 187 µA and 169 µA at tt, ss_hot and ff_cold (``signoff sim signoff/bandamp.toml bias`` on commit b49436d), and the servo's step response, which settles to 1% in 0.35 µs to 0.50 µs without overshoot. Its 40 mismatch samples give i3_spread = 12.8%, above the 5% stretch limit, after four recorded attempts (Amplifier, Servo current spread). With the reference in the bandamp, the servo step is a step of the bias code (16 to 18), and the reference's mismatch adds to i3_spread (Amplifier, Servo current spread). The crossings were not run (pending row ``unbuilt:study:crossings``), and the loop gain was not measured by .ac.
   * - R2
     - critical
     - A trim of I1 alone moved fc by only 1.8 to 14% over its range, because gm4 and gds4 rise together in (1 + Rf gds4). The extreme corners need about ±22%, so fc_00 fails at both whatever code is chosen.
     - The trimmed reference sets I(M3) through the servo, and gm3 then moves every code by a similar ratio. I1 stays fixed. A binary MIM bank at node B is not adopted because the specification makes the reference's bias code the trim element, and it remains the fallback if three recorded attempts cannot reach ±5%.
     - The reference (xschem/reference.sch) sets I3R from TRIM4 to TRIM0. The trim routine (trim/search.tcl, trim/run.tcl) picks bias code 11 at tt, 29 at ss_hot and 2 at ff_cold, all in range with two codes to spare, and brings fc within 1.9% (trim/codes.md, Trim). The trim-reach run (trim/reach.md) finds a pair of codes in range within ±1.9% at each of tt, ss_hot, ff_cold, ss_cold and ff_cold_rchigh. See also S3 below.
   * - R3
     - critical
     - S21 equals 2 \|Z_A\| / (Zin + 50 Ω) · A_SF. With gm2 + gmb2 = 20 mS, gm2 · ro2 = 25 and 11.3 dB of follower loss, \|Z_A\| must lie between 735 Ω and 1.25 kΩ at every code, corner and trim code. With fixed bias the probe left this window at both extreme corners.
     - A drawn res_high_po shunt R_A of about 1 kΩ at node A sets \|Z_A\| at the centre, and the gyrator's own parallel resistance is made several times higher, so the spread follows the resistor corner. The follower is sized for less loss.
     - The loss-trim array replaced the fixed R_A (C1). The rf testbench prints zA_XX beside s21_XX and s11_XX at the chosen codes at tt, ss_hot and ff_cold. On the schematic \|Z_A\| lies between 360 Ω and 582 Ω, S21 is 12.16 dB or more and S11 -11.55 dB or less (Amplifier, Results per corner). The rows ``bandamp:spec:s21_*`` and ``bandamp:spec:s11_*`` stay pending until the extracted layout runs.
   * - R4
     - critical
     - The stack VGS4 + VGS3 + VSD(I1) put node B 66 to 245 mV above VDD at ss_hot with 4 µm lvt devices. With 20 µm devices it left 91 to 152 mV at ss_cold, where I1 needs more than 80 mV at -40 °C.
     - M3 is placed in an isolated p-well with its body on its source, M3 and M4 are wide lvt devices in moderate inversion, and I1 is fixed. A VDS - VDSAT table at codes 0 and 15 gates the amplifier design. A cap_mim_m3_1 level shift in the gyrator loop is the next candidate and would get its own review.
     - The isolated p-well row that M3 needs is drawn by mosrow's iso option, with sample cells sample_iso_lvt_min and sample_iso_lvt_8f signed off in drc, lvs and pex (Primitive library, Sample cells). The bias testbench prints headroom_mv, the least VDS - VDSAT over 26 analog transistors at bias codes 0 and 31 and every gain code: 60.8 mV at ss_hot (M1), with I1 at 90 mV at ss_hot and code 31 (Amplifier, Headroom). The run at ss_cold is held under ``unbuilt:study:crossings``.
   * - R5
     - major
     - Equation (13) has no node B term, yet C_B set fc. At Rf = 20 kΩ the peak moved from 4.22 GHz with 1 fF at node B to 1.21 GHz with 0.2 pF, 1.5 to 4.8 times away from the equation over the probes. The off legs at node B change with the code, and 10 fF at node C cost 2.6 to 3.9 dB of S21.
     - C_B is a drawn cap_mim_m3_1 capacitor large against the off legs and switches. Node C has a capacitance budget in fF, and the switch side is chosen from the estimate of each option's capacitance on node C. The analysis adds a three-node model (C_A, C_B, Cgs3) beside equations (8) to (13), and the legs are sized from .ac with the drawn C_B.
     - For the switch side and node C, the estimate bench (benches/selector/estimate.tcl, bench estimate in signoff/bandamp.toml) compares the generator's switch on-resistance and node B and node C capacitance with the extracted selector at tt, ss_hot and ff_cold. The switches face node B, chosen from the generator's estimate, and the extracted node C is 39.4 fF to 40.6 fF at tt over codes 00 to 10, against 46.3 fF to 51.1 fF with the switches at C (Band selector, Switch side). Node C has no budget in fF yet. The gyrator hand analysis (analysis/report.md, ``make analysis``) compares equations (8) to (13) and a three-node model with .ac Zin of the gyrator schematic at codes 00, 01 and 10 and two C_B values at tt: the three-node model is within 2.7% on fc, and equation (13) and the three-node model without C_B fail the 10% bound in every case. tests/analysis.test holds the case without C_B that must fail.
   * - R6
     - major
     - With a large C_B the peak \|Z_A\| reached 48 kΩ and Re(Y_A) fell to -0.48 mS at 0.40 GHz. With 50 fF at node B, S11 reached +2.3 dB. The input resistance can turn negative and the block can oscillate.
     - R_A keeps Re(Y_A) positive. Stability is checked at every code, corner and trim end by gamma_peak and a transient kick.
     - The rf testbench prints gamma_peak and kick_ratio at the chosen codes and the same figures for every gain code. On the schematic gamma_peak is -5.59 dB or less and the kick ratio 1.06e-3 or less at every gain code and corner, and the least Re(Y_A) from 0.1 GHz to 10 GHz stays positive over all 32 bias codes and 4 gain codes (Amplifier, Stability). The goal rows stay pending until the extracted layout runs.
   * - R7
     - major
     - With noiseless bias the noise figure at ss_hot was 8.5 to 10.8 dB over the binding codes, 58% of it from M4. With drawn mirrors and 0.1 pF on their gates, codes 01 and 10 reached 12.3 dB.
     - Noise is budgeted per device from .noise with M4 and I1 as separate lines. gm4 is raised against ω0 · C_A, and each mirror gate gets about 1 pF of decoupling, carried in the area table.
     - The rf testbench prints nf_XX from .noise at the centre and every device's share of F - 1. On the schematic NF is 9.43 dB or less at tt and 11.93 dB or less at ss_hot on the binding bands, after six recorded attempts on Mp, M1 and M2 (Amplifier, Noise). The mirror gates of M1, M2 and I1 are decoupled. Node A is over its 300 fF budget by the generators' estimates (E2), so the extracted noise figure will be higher, and the rows ``bandamp:spec:nf_*`` stay pending.
   * - R8
     - major
     - A constant-gm core scales as 1/(µR²). Over the crossings its current moved +41% at ss_hot_rclow and -27% at ff_cold_rchigh, and with every branch mirrored from it the supply reached about 4.2 mA. The signed-off corners hide this because their R and MOS shifts cancel.
     - The supply budget is 2.5 mA typical so that the worst crossing stays below 3.5 mA. The common-gate and follower branches are fed so that S11 and current are met together, and the crossings run comes before the corners count as closed.
     - With every branch mirrored from the drawn constant-gm core, the bandamp draws 2.458 mA to 2.772 mA at the signed-off corners and up to 4.739 mA at ss_hot_rclow, where the core runs about 75% above tt (Reference, Supply, from ``tclsh study/amplifier/supply.tcl``). The case is therefore confirmed and not yet fixed. The full crossings run is pending row ``unbuilt:study:crossings``, and the rows ``bandamp:spec:idd_max*`` and ``bandamp:spec:idd_spread*`` stay pending until the extracted layout runs. See also D3.
   * - R9
     - major
     - Halving M2's width raised 1/G only 1.3 to 1.4 times. With a nominal Zin of 54 Ω, S11 went from -17.7 dB to -13.9 dB and still passed. The fault fails only when the nominal S11 is worse than about -15.6 dB.
     - The fault is planted in the schematic and the layout once M2 is sized, and its entry names the S11 row where it fails. If none fails, it stays a listed miss with the S11 reached. Zin is never moved toward the edge to catch it.
     - [[fault]] cg_half_width in signoff/bandamp.toml halves M2 to 150/0.3 µm in the schematic (tests/faults/cg_half_width.patch) and names s11_10. On the schematic S11 then stays at -11.9 dB or less at every binding band and corner, so the fault survives, and it stays listed in pending row ``bandamp:faults:cg_half_width`` (Amplifier, Planted fault). Its layout half waits for the layout.
   * - R10
     - major
     - Without the kit's ngspice init, multi-finger devices bin by total width (nfet_01v8 6/0.15 with nf=2 gave 11.4 µA against 107 µA for two separate fingers), and some sizes abort at ff. The first probe figures shifted by up to 3 dB.
     - Every ngspice run uses the kit's init (set ngbehavior=hsa, set ng_nomodcheck). The probes were rerun with it.
     - signoff/bandamp.toml sets both lines and ``set num_threads=1`` in its [spice] init for signoff's runs, and the project's own runs write the kit's init with the same last line into the run folder as .spiceinit (lib/spice.tcl, tested in tests/spice.test). benches/binning.tcl compares the nf form with separate fingers at tt, ss, ff, sf and fs for every sample device size and prints binning.worst_pct. Under signoff it also runs the extracted sample_nfet_16f, whose fingers draw the same current as the bench's own separate fingers. With the init in place the two forms agree at tt, but they part at the other sections by up to 29.6% (16-finger nfet_01v8 at fs, VGS = VDS = 0.9 V, in ``signoff sim signoff/bandamp.toml binning --corner tt``), so five sample sizes are listed misses in tests/misses. Magic extracts separate fingers, so the sign-off simulates the separate form.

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
     - The rf testbench runs the kick at every band code at the chosen codes and every corner, with the ports terminated and open, and prints kick_ratio, which the known-cell test of tests/rfbench.test checks against a parallel RLC of known Q. On the schematic the ratio is 1.06e-3 or less. The goal ``bandamp:goals:spec.kick_ratio`` stays pending until the extracted layout runs.
   * - S2
     - major
     - A reference that never starts passes the start-up bench, because settling is measured against the reference's own final value, which is then its leakage current.
     - The startup bench, when built, settles against the reference current of a live .op at the same corner and trim code. It fails when the current after the ramp is not within 1% of that value.
     - The startup bench (benches/startup.sp, bench startup) takes the live currents from an .op started near the running state, and benches/startup.tcl fails a live current below half of its design value. settle_us is 0 at tt, ss_hot and ff_cold. The fault startup_removed cannot be judged by signoff, which runs faults against binding rows only, so tests/startup_fault.test runs the bench on the patched copy, where settle_us reads 100 against 10 (Reference, Start-up). The fault stays on signoff/pending with a tool reason.
   * - S3
     - major
     - Four linear trim bits may be too coarse at ff_cold for ±5% on three bands. By hand, fc follows I^0.313 (+41% for 3 times I(M3) in the gyrator probe), so ±22% needs I(M3) from 0.45 to 1.89 of nominal (a ratio of 4.2). With codes 0 and 15 out of range, 13 equal steps remain. The lowest step raises I(M3) by 24% and fc by 7.1%, which leaves up to 3.5% of error where the low codes are used.
     - The case held in the probe and is worse than the hand figures. At fflo (ff, -40 °C, 1.98 V) the step from code 1 to code 2 (90 µA to 112 µA) moved fc by 8.5% on the 10 kΩ leg and 8.8% on the 100 kΩ leg, and leaves up to 4.2% of centring error (tt gave 8.3% and 8.7%). The exponent is 0.32 to 0.34 over the whole range but 0.37 to 0.38 at the low end. No fix is chosen yet. The gyrator study will settle it by equal-percentage decoding of the four bits or by a fifth bit TRIM4. The port table is not changed in this issue.
     - The reference decodes five bits as four thermometer segments and three binary bits, over 0.653 to 2.674 of nominal. The least bit is 1/22 of the current in the lowest segment and 1/16 in the highest, because fc moves most with I(M3) at the low codes at the ff corners (Reference, Bias trim). The trim-reach run (trim/reach.md) gives a largest fc step of bands 00, 01 and 10 of 1.42% to 1.85% at tt, ss_hot, ff_cold and ss_cold, and 1.9997% at ff_cold_rchigh, so S3 holds with no margin at that corner (Trim, Reach). A first table with a least bit of 1/19 throughout gave 2.24% and 2.30% at the ff corners.

Review of the loss-trim change
------------------------------

The gyrator study met headroom and trim reach but not the \|Z_A\| window or Re(Y_A) > 0, and two probes changed the plan to a loss-trim array, a flipped voltage follower, five bias bits and a kick transient (C1 to C5). One reader who had no part in the change then worked cases through it (D1 to D4).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - critical
     - With any single R_A from 441 Ω to 1 kΩ the gyrator's own conductance at the trimmed centre spans -0.97 mS to +1.65 mS over the corners, so no fixed R_A holds \|Z_A\| in its window.
     - R_A is a 2-bit loss-trim array of about 450, 700, 1200 and 1500 Ω, one leg chosen per corner by the trim.
     - xschem/losstrim.sch. The rf testbench prints zA_XX, s21_XX, s11_XX and gain_code. On the schematic the trim chose the 1500 Ω leg at all three corners, with \|Z_A\| from 360 Ω to 582 Ω (Amplifier, Results per corner).
   * - C2
     - critical
     - The plain follower lost 9.9 to 12.2 dB into 50 Ω, which put the \|Z_A\| floor at 735 Ω.
     - A flipped voltage follower with 8 Ω in series.
     - The rf testbench prints follower_XX, the gain from node A to the load: -4.6 dB to -6.1 dB on the schematic, with S22 of -6.25 dB or less (Amplifier, Output stage).
   * - C3
     - major
     - With R_A at 1 kΩ a kick at ss_cold rang with a Q of about 160 while every small-signal figure looked normal.
     - The kick transient is part of the rf testbench.
     - kick_ratio, 1.06e-3 or less on the schematic at tt, ss_hot and ff_cold. ss_cold was not run (``unbuilt:study:crossings``).
   * - C4
     - major
     - mult on the kit's res_high_po leaves its resistance unchanged.
     - Every leg is one instance of its own length.
     - xschem/losstrim.sch has four res_high_po 1.41 instances of their own lengths. The legs with their switches measure 479, 711, 1151 and 1375 Ω at tt, 549 to 1475 Ω at ss_hot and 406 to 1212 Ω at ff_cold, from the real part of the cell's impedance at 1 GHz (``tclsh study/amplifier/loss_legs.tcl`` on commit ace24ca).
   * - C5
     - major
     - At ss_hot the trimmed I(M3) sat at 1.89 of nominal, the top of the old range.
     - The bias trim spans 0.7 to 2.2 of nominal.
     - The range was widened to 0.653 to 2.674 of nominal with the drawn reference. ss_hot and ss_cold trim at code 29 and ff_cold at code 2 (Trim). With an I3R sigma of 2.0% over 40 mismatch samples, the code that ss_hot needs stays within 28 to 30 and ff_cold's within 1 to 3, so refmc.in_range is 1.00 (Reference, Monte Carlo).
   * - D1
     - critical
     - Switches at node A's DC level behind C_RA have five to eight times the on-resistance at ss_cold, which turned the 450 Ω leg into 645 Ω.
     - C_RA sits between node A and the legs, and nfet switches return the legs to VSS.
     - xschem/losstrim.sch. The leg values with their switches at each corner are under C4. ss_cold was not run.
   * - D2
     - critical
     - The 1200 Ω and 1500 Ω legs left node A at -0.12 to -0.30 mS at the centre of band 01 at ss_hot and ss_cold, so a part trimmed to such a code oscillates.
     - GAIN is a trim input. The rf testbench runs the kick and gamma_peak at every gain code and prints the unsafe ones, and the trim never picks an unsafe code.
     - kick_gainN, gamma_gainN and unsafe_gainN in the rf testbench, and the trim search's test with an unsafe code that must be rejected (tests/trim.test). No gain code is unsafe on the schematic at tt, ss_hot or ff_cold, and Re(Y_A) stays positive over all 32 bias codes and 4 gain codes (Amplifier, Stability).
   * - D3
     - major
     - With every branch following the constant-gm core, 2.50 mA typical reaches 3.53 mA at ss_hot_rclow.
     - At most 2.45 mA typical, or the common-gate and follower branches fed from a bias that moves less over the crossings.
     - Not met. With the drawn reference the bandamp draws 2.594 mA to 2.731 mA at tt and 4.561 mA to 4.739 mA at ss_hot_rclow (Reference, Supply). A VGS/R core and a weak-inversion core for the common-gate and follower branches both fell by 13% to 16% at ss_hot, where the noise figure has 0.05 dB of margin, so neither was drawn. Pending row ``unbuilt:study:crossings``.
   * - D4
     - major
     - With I1 fed 200 µA, its VSD - VDSAT at ss_cold fell below 50 mV at the upper bias codes.
     - I1 is fed from its own reference leg and sized to keep 50 mV at the highest code at ss_cold.
     - I1 has its own reference leg (IP1) and mirror. The bias testbench gives I1 90 mV at ss_hot and code 31 with bench currents. ss_cold was not run (``unbuilt:study:crossings``).

Whole-amplifier probes
----------------------

The common-gate input, the gyrator with its loss-trim legs and the flipped follower, simulated together with ideal bias, changed sizes and budgets (E1 to E3).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - critical
     - With its gate at 1.2 V, M2 kept only 91 to 120 mV of VDS - VDSAT, and S11 failed at tt and ss_hot.
     - M2 at 240/0.3 µm with its gate at about 1.0 V from a drawn bias, and M1 as a drawn mirror.
     - M2 is 300/0.3 µm nf 25 (the noise attempts favoured the wider device) with a replica gate bias, and keeps 166 mV or more of VDS - VDSAT (Amplifier, Headroom). S11 is -11.55 dB or less on the schematic. The cg_half_width fault is under R9.
   * - E2
     - critical
     - NF at ss_hot was 13.4 to 15.5 dB with an ideal 500 fF at node A, and M4's share grows with C_A.
     - Node A is budgeted at 300 fF from the generators' estimates, with no ideal capacitor, I1 at about 300 µA and M4 at 60 µm.
     - NF at ss_hot is 11.45 to 11.93 dB on the binding bands on the schematic, with every device's share in Amplifier, Noise. The budget is not met: the devices on node A and the generators' estimates of its terminals add up to 495 fF, 189 fF of it on C_RA's plate (``tclsh study/amplifier/node_a.tcl``, Amplifier, Node A capacitance). Rows ``bandamp:spec:nf_*`` stay pending.
   * - E3
     - major
     - Band 01 sits below the other bands in gyrator conductance, so it fails S11 first and rings first.
     - The legs are set again with the new input stage, and an equalising shunt on code 01 stays a candidate.
     - Band 01 has the highest \|Z_A\| at every corner and the worst binding S11 at tt and ss_hot (-11.55 dB), which leaves 1.55 dB of margin without a shunt. Its kick ratio is within the figures under C3.
