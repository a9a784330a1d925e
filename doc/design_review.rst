Design review
=============

The table below follows every fault found in the architecture of xo32k to the
change that fixed it and to the test or run that shows the fix holds. Before you
change a part that a row names, read the row, and afterwards rerun what its last
column lists. When your work finds a new fault in the architecture, add a row
below the last one and carry the numbering on.

How to read the table
---------------------

Rows R1 to R12 are the findings of the design review of the plan, and the
architecture already carries their fixes. R13, R14 and R18 to R20 turned up
while bias_ref was being built, and R21 and R22 in probes of its schematic
afterwards. R23 comes from the nodal model of the analysis module. R15 to R17
come from a second reading of the plan, and their figures are hand estimates
that nothing has simulated yet. R24 to R36 are the findings B1 to B13 of the
second round of the design review, on the drawn reference and the core's bias,
in the same order. R37 comes from the drawn coupling capacitors, and R39 and
R40 from the core study. Each failing case is told as it stood before the fix. R22
went with the flat branch. R21 is fixed on the schematic, but the extracted
netlist still misses at ss_cold (R26), R23 has no fix yet, and neither has R40.

Removing the flat branch (R24 and R25) supersedes R13, R14 and R18. Those rows
describe the flat branch's resistor in rhigh, the spread of its current at the
corner crossings, and its 15 % band at ff_hot, and they stay in the table to
record why the branch went. R29, R30 and R31 repeat the cases of R15, R16 and
R17, as the second round found them again, and give the fixes as they now
stand.

A finding is high when a binding row fails at a specification corner, when the
core stops working, or when the check that guards a row passes a broken circuit.
It is medium when a figure, a margin or a method is wrong, and low when only an
estimate or the meaning of a test changes.

The last column names the locked row, project row, bench or unit test that
covers the finding. Where that part does not exist in the repository yet, the
column says "not built yet" and names what will cover it. Until then, the
matching row in ``signoff/pending`` marks the gap.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 The cross-coupled pairs latch where the ac bench cannot see it
     - With Cc = 1 pF and a clamp mirror ratio N of 15 to 20, the core's linear
       modes have right-half-plane roots. A transistor sketch swung rail to rail
       at 2 kHz to 5 kHz at all three corners, while .ac on the same bias still
       reported a negative resistance of 263 kOhm to 624 kOhm.
     - high
     - Size N Cc at or below 0.75 (C0 + C_pin/2), make every sizing pass the
       kick test, and drop the self-biased PMOS scheme, which latches at any N.
     - The kick run and the nodal model's modes at every locked corner and
       crossing in ``scripts/core_startup.py``, and ``test_kick_decays`` and
       ``test_nodal_model_matches_the_ac_bench`` in
       ``tests/test_core_startup.py``. The locked rows ``no_latch`` and
       ``startup_frequency``, not built yet.
   * - R2 The start-up current at ff_hot breaks 400 nA
     - The first budget scaled the tt currents by temperature alone. In
       simulation the reference grew by 1.38 from tt to ff_hot with rppd at bcs,
       and the NMOS driver mirror's ratio rose from 20.7 to 27.6 as its diode's
       V_GS fell to 46 mV. The ff_hot total came to 388 nA with ideal mirrors
       and 455 nA as drawn.
     - high
     - The PMOS mirror sets the pair current and the common-mode loop trims G2.
       Every clamp keeps 4 U_T or more at ff_hot, the reference runs at 2 x 15 nA
       with a driver ceiling that is flat over temperature, the loop has its own
       budget line, and the ff_hot column comes from simulation.
     - The iref bench of bias_ref at ff_hot (project rows ``bias_ref_idd``,
       ``bias_ref_flat`` and the output rows ``bias_ref_g1a`` to
       ``bias_ref_buf`` in ``signoff/xo32k.toml``), and the unit test
       ``tests/test_bias_ref.py`` that holds every mirror diode's V_GS at
       4 U_T or more at ff_hot. The locked rows ``startup_current`` and
       ``current_mismatch`` at ff_hot, not built yet.
   * - R3 The doubled-R1 row fails at ss_cold
     - At -40 C with rppd at wcs, a PTAT ceiling gives only 53.5 nA a pair. With
       R1 = 80 kOhm the crystal needs about 60 nW at 550 mV peak-to-peak, but the
       two pairs deliver about 44 nW, so the amplitude settles near 404 mV, 26 %
       below its value at 40 kOhm.
     - high
     - Set a driver ceiling of about 100 nA a pair that stays flat over
       temperature. Before the core is drawn, run the describing-function sweep
       at ss_cold and R1 = 80 kOhm and keep 30 % margin.
     - The describing-function sweep at ss_cold in ``scripts/core_startup.py``
       and ``test_drive_at_ss_cold_carries_the_doubled_r1`` in
       ``tests/test_core_startup.py``, which fails today: the start-up bias
       carries 80 kOhm at 331.5 mV, under the 340 mV floor (pending row
       ``miss:amplitude_r1x2_drive``). The locked row ``amplitude_r1x2``
       (the steady bench), not built yet.
   * - R4 CI takes about 80 minutes against 60
     - Ten transient runs of two minutes each at every corner make 60
       CPU-minutes. The ``clamp_d_short`` fault repeats the steady deck at three
       corners on one core, and DRC, LVS, extraction and the mismatch samples
       come on top.
     - high
     - Start each run from one preset at the describing-function operating
       point with every slow state set, let the pull bench share the run at the
       corner's own supply, and allow 40 s of CPU a transient run. The first
       extracted transient run measures the real times.
     - The CPU-time table written by the first transient run on an extracted
       xo32k, and CI's own duration, not built yet.
   * - R5 The integration step decides the pull figure and damps the crystal
     - On an ideal sustained xtal_32k, trap at T/200 reads -82 ppm and free step
       control reads -5.2 %. A step that differs by 20 % between the 1.08 V and
       1.32 V runs shows up as about 30 ppm of pulling, and Gear at T/200 adds
       about 31 kOhm of loss to a 40 kOhm R1.
     - medium
     - Use ``method=trap`` with the same fixed maximum step of T/1000 or less at
       every supply.
     - ``test_ring_down_with_trap_returns_r1`` in ``tests/test_crystal.py``:
       trap at T/1000 over 300 cycles reads R1 as 39.9996 kOhm (-0.001 %).
       Gear at T/200 reads 70.0 kOhm, shown in ``doc/crystal.md``. The pull run
       repeated at half the step (within 0.5 ppm), not built yet.
   * - R6 The self-biased PMOS driver leaves saturation
     - With its gate tied to its drain, a pin rests one V_SG below VDD, at
       0.95 V at tt and 1.08 V at ff_hot. A 275 mV peak then lifts the pin above
       VDD at every corner.
     - medium
     - Drop the scheme. The common-mode loop sets the pins' DC level.
     - The core study's pin DC levels at the three corners, not built yet.
   * - R7 Long lv NMOS channels leak more
     - At ff_hot with the gate at the source, a 1 um wide lv NMOS leaks 1.9 nA
       at L = 0.13 um, 13 nA at 0.5 um and 2.6 nA at 10 um. A pull-down drawn
       long by the old rule would take half of a 6.9 nA G2 at start-up.
     - medium
     - Make every off device a PMOS, a stacked NMOS, or a short narrow NMOS
       whose gate sits below its source, and budget leakage device by device.
     - The unit test ``tests/test_bias_ref.py`` that holds the start-up
       switch of bias_ref below 100 pA and the start node's discharge below
       500 pA at ff_hot, and the iref bench's ``bias_ref_idd`` row at ff_hot.
       The off-current tables of the analysis module, not built yet.
   * - R8 A dead oscillator crashes the steady search instead of failing it
     - With D_n shorted the oscillator never starts. Both presets decay at
       R1/(2 L1) = 2.1 1/s, so no bracket exists and the post script stops.
       Sign-off counts a crash under a fault as a fault that was not caught.
     - medium
     - Define the search for every outcome. It steps down to a 50 mV floor and
       prints vpp_mv = 0 there, or steps up to the pins' headroom and prints
       that value. Only an ngspice failure is an error.
     - Unit tests of the search (a passive crystal gives 0, growth stops at the
       cap, presets in both orders, a garbled log fails) and the
       ``clamp_d_short`` fault, not built yet.
   * - R9 One missing Vmim via leaves the plate connected
     - The SG13_dev cap_cmim PCell fills the top plate with vias on a 1.26 um
       pitch. A unit therefore holds many of them, and removing one changes no
       net.
     - low
     - The ``cmim_plate_open`` patch removes every Vmim via of one unit.
     - ``test_plate_open_fault_leaves_one_top_plate_open`` in
       ``tests/test_capacitors.py`` traces the patched xo_ccap and finds the
       unit's MIM on no TopMetal1 and no label. The ``[[fault]]`` entry
       ``cmim_plate_open`` must then fail lvs of xo_ccap in ``signoff run``.
   * - R10 The efficiency stretch row can be neither met nor measured
     - At 275 mV a pin, the efficiency of about 2 V_b / V_p given in "A 4.2-MHz
       Quartz Oscillator for Watch Applications", section 4, is 0.46 at 1.2 V
       and 0.42 at 1.32 V. A flat extracted netlist with a single VDD cannot
       separate the drivers' power from the rest.
     - low
     - Give the driver pairs their own supply pin VDDX. The row stays, and it
       may stay unmet because the binding rows come first.
     - The steady bench's ``eta`` figure (stretch row ``efficiency``), not built
       yet.
   * - R11 L1 of xtal_32k was 22.8 ppm off
     - An L1 of 9,436.7 H puts the series resonance at 32,767.25 Hz.
     - low
     - Use L1 = 9,436.27 H, and 94.3627 H in the lowered-Q copy.
     - ``tests/test_crystal.py``: xtal_32k resonates 0.031 ppm above
       32.768 kHz, and ``test_old_inductance_of_the_review_fails`` reads the
       old L1 22.75 ppm low and fails it.
   * - R12 The coupling capacitors were undercounted in the area
     - A common-centroid 4 x 4 array of 0.25 pF units with a dummy ring and
       wide-metal spacing takes about 7,800 um2, not the 3,000 um2 first
       counted. A single cap_cmim device also holds no more than 8 pF.
     - low
     - Redo the area table, which now comes to 37,300 um2 against the
       60,000 um2 limit.
     - Locked row ``area`` on the drawn xo32k, not built yet.
   * - R13 The flat branch does not fit in rppd
     - The flat branch forces a PMOS source-gate voltage of about 0.28 V at tt
       across its resistor to get about 15 nA, which takes about 19 MOhm. In
       rppd at 260 Ohm a square that is about 72,000 squares, or about
       28,000 um2 at a tight pitch, while the area table allows 7,000 um2 for
       all rppd resistors together.
     - medium
     - Draw the flat branch's resistor in rhigh at about 1,360 Ohm a square.
       bias_ref's drawn R2 has 10,400 squares in about 3,600 um2. Its negative temperature
       coefficient also offsets the fall of V_SG with temperature. The plan's
       device list gains rhigh next to rppd.
     - The bias_ref layout and the iref bench, which holds the flat current
       within 15 % of its tt value at the three corners.
   * - R14 The flat branch is flat only at paired corners
     - The specification corners pair the MOS and resistor corners, ss with res
       wcs and ff with res bcs, and the flat branch is flat only along that
       pairing. On the bias_ref schematic, MOS ss with resistors at bcs moves
       the flat current by +53 %, and MOS ff with resistors at wcs by -42 %.
     - medium
     - No fix in bias_ref. The corner-crossing study measures how far the
       ceiling spreads over the crossings, and the core keeps its margin at the
       worst of them.
     - ``scripts/bias_ref_crossings.py`` for bias_ref alone. The corner-crossing
       study of the whole oscillator, not built yet (pending row
       ``part:study:crossings``).
   * - R15 Nothing holds the DC voltage between XA and XB
     - The common-mode loop senses only (XA + XB)/2, and the crystal is open at
       DC. If mismatch makes XA's PMOS driver 3 % stronger than its NMOS driver
       and XB's 3 % weaker, the mean does not move and the loop does not react.
       The 3 nA left over flows only into about 20 nS of output conductance a
       pin, which pushes the pins about 150 mV apart in opposite directions. At
       1.08 V with a 275 mV peak, the drivers then leave saturation. The plan's
       mismatch rows come after the core is drawn and check only resistance and
       current.
     - high
     - Sense XA and XB separately and trim each pair's G2 to VDD/2 with a slow
       loop of its own. Check the DC level of both pins over mismatch samples
       before the core is drawn.
     - ``test_pins_hold_over_mismatch`` in ``tests/test_xo_core.py``, 30
       samples at each locked corner and both ends of the bias range, and
       the pin tables of ``doc/core_study.md``.
   * - R16 A signed kick_growth lets a multivibrating core pass
     - ``kick_growth`` is one signed sample taken at the end of the run. A core
       that multivibrates and stops in a negative half cycle reads about -300,
       which is below the limit of 1, so it passes ``no_latch``.
     - high
     - Take ``kick_growth`` as the largest magnitude of the differential pin
       voltage over the last 1 ms, divided by the kick. Test the post script
       with a waveform that ends in a negative half cycle.
     - ``startup.kick_growth``, with
       ``test_multivibration_ending_in_a_negative_half_cycle_reads_about_300``
       and ``test_latched_low_reads_large`` in ``tests/test_startup.py``, and
       the core study's kick run at every locked corner and crossing. The
       locked row ``no_latch`` waits for the sign-off ac bench.
   * - R17 The regulator pulls both pins toward VSS
     - The regulator cuts only G1, which leaves the common-mode loop to remove
       most of G2, about 24 nA against a loop budget of 10 nA. Once the
       regulator acts, both pins fall toward VSS.
     - high
     - The regulator lowers the common reference of G1 and G2 so that both
       scale together, and the common-mode loop corrects only what remains.
       The bias_ref block takes this fix. Its G1 and G2 outputs both mirror
       one NMOS diode node, ``ceiling``, which is a port, so a regulator that
       draws current from it scales G1 and G2 together.
     - The iref bench's ``tracking`` figure, held by the project row
       ``bias_ref_tracking`` (R31 gives the reworked block). The regulator
       itself is not built yet.

   * - R18 The flat band of 15 % is wider than the ff_hot budget allows
     - The budget lets the driver pairs and generators rise by only about 5 %
       at ff_hot. A ceiling 15 % above its tt value there would add about
       37 nA and take the start-up total near 407 nA, over the 400 nA row.
     - medium
     - None in the rows, which keep the 15 % that the plan asks for. The
       drawn bias_ref's flat current at ff_hot lies 1 % below tt, and the core
       study must use that measured value in its ff_hot budget.
     - Superseded with the flat branch. The locked row ``startup_current``
       on xo32k, not built yet, holds the whole current.
   * - R19 The PTAT current spreads by 2.2, not 1.4
     - The plan says the reference moves by about 1.4 from ss_cold to ff_hot.
       The drawn core gives 10.3 nA at ss_cold and 22.9 nA at ff_hot, a
       factor of 2.2. The figure 1.4 holds from tt to ff_hot.
     - low
     - None needed, because no output of the bias tree is PTAT. Budgets that
       take the core current must use the measured spread.
     - The iref bench's ``core_na`` at the three corners, and the project
       row ``bias_ref_core``.
   * - R20 bias_ref takes half of the block's area
     - The area table gives 7,000 um2 to all resistors. The drawn rppd alone
       takes about 7,700 um2, and the whole of bias_ref with its channels and
       rings takes 28,133 um2, about half of the 60,000 um2 limit.
     - medium
     - None yet. The core and the capacitor array must fit in the rest, and
       the top block's floorplan may fold bias_ref's long NMOS rows.
     - Locked row ``area`` on the drawn xo32k, not built yet, and the
       ``bias_ref.area_um2`` figure of each sign-off run.
   * - R21 The start-up acts only on a supply edge
     - The start-up switch is driven by a capacitor that couples the VDD
       ramp onto the start node, so it fires only while VDD rises. On the
       bias_ref schematic, started from the zero-current state at full
       supply (nbias and the source node at 0 V, the PMOS gates at VDD), the
       core reaches 90 % of its current after 11.3 ms at ss_cold, by
       leakage alone. The same leakage brings it up in 65 us at tt and in
       3.9 us at ff_hot. From a 10 us supply ramp the iref bench starts in
       64 us at ss_cold, because then the start-up does fire.
     - medium
     - A start-up that senses the core current and injects while it is low,
       and stops once the core runs, made in the reworked block (R26), where
       the drawn core still needs 2,849 us at ss_cold.
     - ``test_core_leaves_zero_state_within_a_millisecond`` in
       ``tests/test_bias_ref.py``, which passes on the schematic at all
       three corners. On the extracted netlist ss_cold still misses (R26).
   * - R22 The flat loop rings
     - The loop that holds the flat current has no compensation. A 0.2 nA
       step into its loop node moves g1a by -114 pA at tt and first swings
       389 % past that final change, then rings with a period of about
       0.96 us. The ring is there at all three corners, with 654 % at
       ss_cold and 192 % at ff_hot. Steps of the same size into the sense
       node and the ceiling line settle without overshoot.
     - medium
     - Compensate the loop, or remove the flat branch. The reworked block
       removes it (R25).
     - Superseded with the flat branch. Its test and its pending row went
       with it.
   * - R23 The starting point has less negative resistance than planned
     - The nodal model of the analysis module, fed with kit operating
       points of the plan's NMOS driver and clamp units and a placeholder
       PMOS driver at 80, 52 and 116 nA a pair, reads -Re(Z_i) of 227 kOhm
       at tt, 215 kOhm at ss_cold and 236 kOhm at ff_hot with N = 12 and
       Cc = 0.5 pF. The plan's transistor sketch gave 333, 284 and
       355 kOhm. The margin on the 200 kOhm of rneg_startup is 7 % at
       ss_cold in the model, before mismatch.
     - low
     - None in the plan yet. The core study sizes N, Cc and the drivers on
       the schematic and settles which figure holds.
     - ``scripts/core_operating_point.py`` prints the table, and
       doc/analysis.md carries it. Locked row rneg_startup once the ac
       bench exists.
   * - R24 A driver ceiling held flat over temperature fails at the corner crossings
     - To stay flat, the ceiling adds a V_GS term, and that term follows the
       MOS corner rather than the resistor corner. On the bias_ref schematic
       g1a falls to 9.5 nA (-44 %) with MOS ff, resistors at wcs, 85 C and
       1.08 V, and rises to 26.8 nA (+58 %) with MOS ss, resistors at bcs,
       -40 C and 1.32 V. The whole block is then estimated at 221 nA to
       528 nA, above 400 nA at three crossings. At the low end the drivers
       keep 0.48 of their gm at tt, which leaves about 145 kOhm of negative
       resistance. The branch's resistor is also drawn in rhigh, which is not
       one of the block's devices.
     - high
     - Remove the flat branch and its rhigh resistor, and make the start-up
       bias a fixed multiple of the PTAT core current, so that gm stays
       constant over temperature with no MOS-corner term. The starting point
       becomes N = 12 and Cc = 0.5 pF with a 400 mV amplitude target. On the
       transistor sketch this gives -Re(Z_i) of 333, 284 and 355 kOhm and
       184, 120 and 264 nA for pairs and clamps at tt, ss_cold and ff_hot,
       and 93 kOhm large-signal at ss_cold and 400 mV.
     - The iref bench at the three locked corners (project rows
       ``bias_ref_core`` and the output ratio rows ``bias_ref_g1a_ratio`` to
       ``bias_ref_buf_ratio`` in ``signoff/xo32k.toml``), and
       ``scripts/bias_ref_crossings.py`` at the crossings, whose table is in
       doc/bias_ref.md. The start-up table of ``doc/core_study.md``, with the
       current and the negative resistance of the xo32k schematic at every
       locked corner and crossing, from ``scripts/core_startup.py``.
   * - R25 The flat branch's loop rings with little phase margin
     - A loop analysis by Tian's method of the drawn flat loop gives 52 dB of
       DC gain, unity gain at 1.1 MHz and 15 degrees of phase margin. A
       0.2 nA step overshoots its final change by 61 % to 64 % and rings at
       1.1 MHz.
     - high
     - Remove the flat branch, and check the beta multiplier's own loop on
       the extracted netlist at every corner. Its loop gain stays below
       0 dB at every frequency, so it has no unity-gain frequency and no
       phase margin, and it needs no compensation.
     - The loop gain of the beta multiplier by Tian's method on the
       extracted netlist, ``benches/refloop.py``, held by the project rows
       ``bias_ref_gain_margin`` and ``bias_ref_step_overshoot``.
   * - R26 The start-up branch barely acts, so the block starts by leakage
     - With VDD ramped over 100 ms at tt, the start node rises by no more
       than 0.6 mV, and the core comes up just the same with the start-up
       capacitor taken out. Only leakage lifts it. A slower ramp, or the
       lower leakage of ss_cold, can leave the core in its zero-current
       state.
     - medium
     - A level-sensitive start-up (devices msp, mss and msi) that injects a
       small current while the core current is below a threshold and stops
       once it is above.
     - ``test_extracted_core_leaves_zero_state_within_a_millisecond`` and
       ``test_core_leaves_zero_state_within_a_millisecond`` in
       ``tests/test_bias_ref.py``, from the zero-current state at full supply
       on the extracted netlist and on the schematic. The extracted case
       fails at ss_cold (2,849 us) and stands as the pending row
       ``miss:bias_ref_zero_state_start``. The ramp bench
       ``benches/reframp.sp``, held by the project rows
       ``bias_ref_start_ramp_g1`` and ``bias_ref_start_ramp_loop``, passes.
   * - R27 Single-transistor G1 outputs follow their drain and lose the 4 U_T margin at a crossing
     - At ss_cold g1a changes by 6.6 % as its drain moves from VDD - 0.6 V to
       VDD - 0.2 V. With MOS ff, resistors at wcs and 85 C, the weakest mirror
       diode has 115 mV of V_GS, short of the 123.5 mV that 4 U_T asks for.
     - medium
     - Cascode G1, G2 and the G2 reference, and keep every mirror diode that
       feeds the drivers at 4 U_T or more at the crossings as well as at the
       corners.
     - ``scripts/bias_ref_outputs.py``, which sweeps each output over its
       drain range at ss_cold and tabulates the mirror diodes' V_GS at
       ff_hot and at the crossings. Its table is in doc/bias_ref.md.
   * - R28 The two G2 sources differ by enough to move a pin tens of mV
     - Within one mismatch sample g2a and g2b differ by as much as 1.1 nA,
       with a sigma of 0.51 nA. At about 120 nS a pin, 1 nA moves the pin by
       about 50 mV, and by more once the driver's N-fold mirror multiplies
       it.
     - medium
     - Interleave G1a, G1b and the G2 reference in one common-centroid
       array, and G2a and G2b in one PMOS array. The pin loops of R29 trim
       what remains.
     - ``tests/test_bias_ref_layout.py``, which checks the arrays' centroids
       from their coordinates, and the iref bench under 30 mismatch samples,
       which reports the difference of g2a and g2b within each sample
       (figure ``iref.dg2_na``).
   * - R29 Nothing holds the DC voltage between XA and XB
     - The case of R15, found again on the revised plan. If mismatch makes
       XA's PMOS driver 3 % stronger than its NMOS driver and XB's 3 % weaker,
       the mean of the two pins stays where it was and a common-mode loop
       sees nothing. The crystal passes no DC, so each pin drifts by about
       150 mV in the opposite direction, and at 1.08 V the drivers leave
       saturation.
     - high
     - Give each pin a slow loop of its own that trims its pair's G2 until
       the pin sits at VDD/2.
     - ``test_pins_hold_over_mismatch`` in ``tests/test_xo_core.py``, 30
       samples at each locked corner and both ends of the bias range, and
       the pin tables of ``doc/core_study.md``.
   * - R30 kick_growth reads one signed sample
     - The case of R16, found again on the revised plan. A sizing that
       multivibrates at 3 kHz with 300 mV and ends its 5 ms run in a negative
       half cycle reads about -300, and so meets the maximum of 1.
     - high
     - Take ``kick_growth`` as the largest magnitude of the differential pin
       voltage over the last 1 ms, divided by the kick.
     - As R16.
   * - R31 A regulator that cuts only G1 drives the pins' DC control out of its range
     - The case of R17, found again on the revised plan. At R1 = 40 kOhm the
       regulator brings each G1 down to about 4.7 nA while G2 still sinks
       the start-up current. The DC control then has to remove about 24 nA
       on a budget of 10 nA, and both pins fall toward VSS.
     - high
     - Let the regulator draw from one line common to G1 and G2, so that both
       fall together and the pin loops correct only the remainder. In
       bias_ref this line is the port ``regulated``, which feeds G1 and G2
       together.
     - The iref bench's tracking figure, held by the project row
       ``bias_ref_tracking``.
   * - R32 A regulator biased from the line it pulls down latches the oscillator off
     - At tt, with the discharge at half the line current and a follower
       rectifier into 10 pF, the line falls from 17.1 nA to 11.0 nA at
       110 mV peak, then drops to 0.07 nA at 120 mV and stays there after the
       amplitude has died away. The sink's law folds at a line fraction of
       1/(1+n), about 0.43, while the steady state at R1 = 40 kOhm needs
       about 0.27. If the filter starts high, the line sits at zero from
       power-up.
     - high
     - Bias the regulator, its discharge and its amplifier from an
       unregulated line, and let the sink take at most four fifths of the
       regulated line. In bias_ref the pin loop, regulator and buffer
       outputs (loopa, loopb, reg and buf) hang on the core's own gate line.
     - The iref bench, which draws four fifths of the regulated line while
       the project rows ``bias_ref_loopa_unregulated`` to
       ``bias_ref_buf_unregulated`` hold the move of those four outputs below
       2 %. The regulator's own bench, with the amplitude
       swept up and down and a VDD ramp with the filter preset high, not
       built yet.
   * - R33 At ff_hot the NMOS drivers leak more than the regulated pair current
     - Twelve units of W 0.5 um and L 2 um leak 48.7 nA at V_GS = 0 at
       ff_hot, 42 % of the 116 nA start-up pair current. D_n then sits at
       34 mV against the 124 mV of 4 U_T, and with the line at 30 % the pins
       fall to about 0.2 V.
     - high
     - Build the NMOS driver and clamp from long narrow units. Twelve units
       of W 0.3 um and L 20 um leak 8.9 nA. Keep the leakage below a fifth of
       the lowest regulated pair current at ff_hot, and hold 4 U_T at the
       regulator's lowest current as well.
     - ``test_nmos_drivers_leak_under_a_fifth_of_the_lowest_pair_current``
       and the two clamp tests in ``tests/test_xo_core.py``. At the lowest
       setting at ff_hot the NMOS clamp stays under 4 U_T, the expected
       failure of pending row ``miss:clamp_vgs_lowest_ff_hot``.
   * - R34 The pin-loop range was sized to the wrong mismatch
     - With each pin held at VDD/2 and G1 equal to G2, the NMOS current
       minus the PMOS current over 30 mismatch samples has a mean of 41 %
       and a sigma of 17 % at tt, and a mean of 71 % with a worst sample of
       101 % at ff_hot. Two causes dominate. A 1 um2 clamp is mirrored into
       twelve units with about 12 % sigma of current, and the clamp runs at
       V_DS = V_GS while the driver sits at VDD/2.
     - high
     - Use large-area clamps, run clamp and driver at matched V_DS, and size
       the loop range from this Monte Carlo at both ends of the bias range.
     - The imbalance columns of the mismatch table in
       ``doc/core_study.md``, read from each trim over 30 samples at both
       ends, against the trim's range of a sixth either way, and
       ``test_imbalance_from_the_trim_matches_the_held_bench``.
   * - R35 A rectifier that drives the sink directly lacks the gain for the doubled-R1 row
     - At ss_cold the steady state needs about 41 % of the start-up line at
       R1 = 40 kOhm and 400 mV, and about 98 % at 80 kOhm and 460 mV. A
       weak-inversion sink driven by the rectified peak changes by only
       about 2.7 times over a 15 % rise in amplitude, far less than that
       span needs.
     - medium
     - Put an amplifier with a gain of 10 or more between the rectified
       level and the sink, working against a fixed reference.
     - The regulator and the steady bench at ss_cold with R1 = 40 kOhm and
       80 kOhm (locked row ``amplitude_r1x2``), not built yet.
   * - R36 A MOS pseudo-resistor cannot hold the pin loop's pole in its window
     - A PMOS pseudo-resistor of W 0.15 um and L 2 um measures 1.5e11 Ohm at
       tt, 8.9e13 Ohm at ss_cold and 9.9e8 Ohm at ff_hot. A capacitor that
       puts the pole at 327 Hz at ff_hot leaves it at 5 mHz at ss_cold, where
       the pins would take about 30 s to settle.
     - medium
     - Use a transconductor-capacitor integrator biased from the unregulated
       line and preset at power-up, with its pole between 10 Hz and 300 Hz at
       every corner.
     - The loop and power-up tables of ``doc/core_study.md`` at the three
       corners, and ``test_loop_crossover_matches_the_hand_calculation`` and
       ``test_pins_settle_after_power_up`` in ``tests/test_xo_core.py``.
   * - R37 The coupling-capacitor array is larger than its area estimate
     - The drawn xo_ccap, four 0.5 pF capacitors of two 12.86 um units each in
       a ring of 16 dummy units, with every track between two shields, is
       90.66 um by 70.62 um, 6,402 um2 against the 4,500 um2 of the area
       table. The dummy ring alone takes two thirds of the units.
     - low
     - None yet. With bias_ref 3,128 um2 over its own estimate, the table
       comes to about 54,000 um2 against the 60,000 um2 limit.
     - Locked row ``area`` on the drawn xo32k, not built yet, and the
       ``xo_ccap.area_um2`` figure of ``signoff run``.
   * - R38 The kit's DRC deck passes two wide lines that are too close
     - The deck finds M1.e and Mn.e as a separation of the metal from its own
       wide part. Two 0.4 um Metal1 lines 0.21 um apart over 5 um break M1.e
       as the rule is written, yet the deck wrote no M1.e item for them, and
       it does flag a 0.2 um line 0.2 um from a 0.31 um line.
     - low
     - The project's wide-metal check measures every facing pair of edges and
       flags such pairs. ``make wide_metal`` runs it on every block.
     - ``test_kit_deck_on_notches_slants_and_wide_pairs`` in
       ``tests/test_wide_metal.py``, which fails if a later deck starts to
       flag the pair.
   * - R39 The pin is a slow node, so an integrator alone cannot hold the pin loop's pole in its window
     - Below 1 kHz each pin of the xo_core schematic looks like about 12 pF in
       common mode and 10 pF in differential mode, since each gate follows
       the opposite pin and its driver turns Cc into a transcapacitance of
       the mirror ratio times Cc, and C0 adds 20 pF between the pins. The
       drivers' output conductance is 1 nS to 5 nS, so the pin has a pole of
       its own between a few hertz and about 60 Hz, inside the window of the
       plan's integrating loop, and at the lowest setting the differential
       conductance falls through zero near 300 Hz. A loop that only
       integrates then has two poles near its crossover. Any trim that
       covers the pairs' mismatch at nA currents also has far more gain than
       such a loop can take, so the integral path runs on about a hundredth
       of the transconductor's current, near 10 pA at ff_hot.
     - medium
     - A low-pass follower hides the pin's swing from the transconductor,
       a proportional path of about 15 nS into the pin sets the crossover
       near 200 Hz, and the integral path onto 3 pF trims G2 through a
       degenerated pair on a copy of the regulated line. Both loops draw
       about 22 nA at tt against the 8 nA of the plan's budget, and their
       capacitors take about 5,300 um2.
     - ``test_loop_crossover_matches_the_hand_calculation``,
       ``test_proportional_path_matches_its_transconductance`` and
       ``test_pins_settle_after_power_up`` in ``tests/test_xo_core.py``, and
       the loop table of ``doc/core_study.md``.
   * - R40 The drivers' gate capacitance divides the coupling, and -Re(Z_i) falls far under the row
     - On the xo_core schematic at the start-up bias, -Re(Z_i) is 115.4 kOhm
       to 124.5 kOhm over the locked corners and crossings. Each PMOS gate
       line carries about 0.5 pF and each NMOS gate line about 0.8 pF against
       a 0.5 pF coupling capacitor, and the long NMOS stacks run in moderate
       inversion at about 13 per volt. Larger coupling capacitors alone reach
       at most 162 kOhm at ss_cold before the pins latch near 1 pF, and a
       PMOS unit of L 5 um with Cc = 0.7 pF reaches 179 kOhm.
     - high
     - Not fixed. The gate capacitance of the NMOS units and the pair current
       are the levers that remain, and the study of the NMOS sizes and Cc
       (finding B14) owns them.
     - ``test_negative_resistance_reaches_the_row`` in
       ``tests/test_core_startup.py``, which fails today (pending row
       ``miss:rneg_startup_schematic``), and the start-up tables of
       ``doc/core_study.md``.

Runs
----

The figures of the bias_ref rows are in the closing table of doc/bias_ref.md.
