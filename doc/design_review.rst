Design review
=============

This table follows the plan's design review (findings DR-1 to DR-16), a
second reading of the plan and the specification (cases R2-1 to R2-3), the
review of the first cut (findings DR-17 to DR-27), the whole-circuit
test-mode run with the sequencer (cases R3-1 and R3-2), the review of the
extracted core and of the plan's new parts (findings DR-28 to DR-32), the
review of the element under its own CMUT (findings DR-33 to DR-37), and
a second reading of the stated forward-bias figure (finding DR-38). Each
entry gives the failing case, its severity, the fix in this design and the
run that covers it now. "Pending" means the part or the run does not exist
yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Every pulse starts T1 with Cf empty and the latch unpowered, so a set
       pulse cannot write it and MPb's gate is dragged up with OUT. OUT
       stalls near 0.8 VDD.
     - breaks limits
     - SETON is a level while M1 is on and holds GPB at CB through a
       cascoded pull-down. It drops with MPa at supply to doubled.
     - Pulse bench prints ``gpb_t1_v`` (GPB - CB at the end of each T1);
       rows function_tt, startup, mismatch_no_upset.
   * - DR-2
     - The divider's top capacitor carries about 8.5 V at 5.0 V, above the
       MIM's 5.0 V valid range.
     - damages a device
     - Ct is two MIM units in series, with the midpoint reset along with TAP.
     - Stress bench prints ``vmim_max_v`` at 5.0 V on every corner; row
       mim_stress.
   * - DR-3
     - Kickback of a large input pair onto the floating TAP facing a stiff
       VREF gives a 9 to 18 mV differential error at the strobe.
     - breaks limits
     - VREF is sampled onto a replica of the divider that opens with DIV_RST,
       so both comparator inputs are matched floating nodes.
     - Trip bench prints ``kick_mv``; rows trip_supply and trip_doubled.
   * - DR-4
     - A plain pfet_01v8 pair at ss_cold, 1.62 V, takes inputs only up to
       0.35 to 0.59 V, below the doubled screen at k = 0.1.
     - breaks limits
     - k is chosen from the measured input range of a low-threshold pair.
     - Comparator block bench at ss_cold (``cm_max_v``); trip bench at
       ss_cold and at 5.0 V with VDD_LV 1.62 V (rows trip_*_hv).
   * - DR-5
     - The CMUT's motional arm takes about 20 pJ per pulse, and pulses 500 ns
       apart ring in phase.
     - breaks a limit
     - Pulses are 2.5 us apart, the largest of three is reported, and the
       driven gate is kept near 0.8 pF.
     - Pulse bench ``energy_nj``, integrated from both supplies over each
       pulse's full period; row energy.
   * - DR-6
     - A well switch gated from VDD and OUT lets the p+ junctions forward-bias
       by a threshold at every lift.
     - latch-up risk, breaks a limit
     - MWa's gate is GPB. MWb's gate is a node that is VDD while SETON is
       high and follows CB otherwise (see R2-1).
     - Stress bench ``nw_forward_v`` at 5.0 V on every corner; row
       well_forward.
   * - DR-7
     - The divider takes its zero wherever OUT floats when the reset opens,
       so after an I1-only pulse the supply screen rejects a good part.
     - breaks a limit in test
     - The sequencer holds S3 for four periods and releases DIV_RST one period
       before S1.
     - Sequencer bench (``make seq``) checks the order on every pulse of
       its 27 cases; row sequencer_bench. The test-mode run starts after an
       I1-only pulse that ends in off; row testmode_passes.
   * - DR-8
     - The supply strobe 10 ns before T1 ends sees 0.92 to 0.97 VDD at ss_hot.
     - margin
     - CMP_CLK rises on the edge where S1 falls.
     - Sequencer bench checks the strobe edges; the test-mode run prints
       OUT/VDD at each strobe at every corner.
   * - DR-9
     - A free-running sequence leaves too little time for the tester to move
       VREF.
     - margin
     - Pulses are paced by a rising edge on TDI.
     - Sequencer bench checks that no S1 rises before the pacing edge, in
       four pacing variants.
   * - DR-10
     - The counted runs come close to the 30 minute CI aim.
     - misses the CI aim
     - The trip rows use a tdiv and cmp block bench, and the runs are counted.
     - README's CI time table, from the run that made it.
   * - DR-11
     - A doubled phase without a supply phase first reverses Cf by up to 0.7 V.
     - wording
     - The reversal stays under two junction drops (0.6 V here).
     - Stress bench, case "doubled without supply", at every corner. Still
       open: with Cf reversed, GPB lags CT on the following fall and forward-
       biases into the latch's n-well by up to 1.19 V (row well_forward,
       pending).
   * - DR-12
     - The cap corners move the MIM's edge bias too.
     - margin
     - Cf units of 25 um or more (30 um by 27.8 um).
     - Pending: the model reads Cf from the corner's netlist, and the model is
       not built yet.
   * - DR-13
     - A PMOS-only latch leaves GPBB floating in doubled, and coupling can flip
       it.
     - damages a device
     - The latch is CMOS on CT and CB, its NMOS in an isolated p-well at CB.
     - Pulse bench ``gpbb_t2_v`` and ``hs_upsets``; rows function,
       mismatch_no_upset.
   * - DR-14
     - SETON asserted while CB is still at VDD pulls a latch gate VDD plus a
       diode below CT.
     - breaks a limit
     - SETON rises only after M1 has pulled CB to VSS, and the pull-down is
       current-limited.
     - Stress bench at 5.0 V on every corner; row gate_stress.
   * - DR-15
     - Cf's discharge current returns through M1 on every fall, so CB goes
       about 0.5 V below VSS.
     - margin, substrate injection
     - M1 is 200 um wide (12 ohm at ss_hot).
     - Stress bench ``cb_under_v`` at 5.0 V on every corner; row cb_under.
   * - DR-16
     - MPa and M3 overlapping at supply to ground shoot about 22 mA.
     - margin
     - MPa turns off before M3 turns on.
     - Drive-path block bench gap ``supply to ground``; stress bench
       two-level pulse.
   * - DR-17
     - I2 without a supply phase first lifts CB under an empty Cf, reverses it
       by about 0.6 V, and the next fall forward-biases the latch's n-well by
       1.09 to 1.19 V.
     - damages a device (latch-up)
     - A doubled request is served only while OUT, sensed with CB at VSS,
       reads above about VDD/2 (see DR-24); otherwise the pulser stays off.
     - Stress bench at 5.0 V on every corner: doubled requests after a ground
       phase and after a 2 ns I1 leave OUT below 0.035 V, a 2 ns gap between
       I1 and I2 still doubles; drive bench ``blocked_ok``; row
       well_forward.
   * - DR-18
     - The lift came 7 to 11 ns after I2 but the fall 2.5 to 3.7 ns after I3,
       so the doubled plateau lasted 23 to 25 ns for a programmed 30 ns.
     - breaks the pulse shape
     - The three edge delays are matched in nov.
     - Pulse bench prints the three delays and ``supply_width_ns`` and
       ``doubled_width_ns``; rows supply_width and doubled_width (27 to 33 ns)
       at every corner.
   * - DR-19
     - The comparator's 4 to 6 mV offset sigma put the supply screen at -3.8
       to +4.2 % and the ground screen outside its window at ss_cold.
     - breaks limits
     - A preamplifier with output offset storage, enabled by CMP_EN in test
       only (see DR-23).
     - Trip bench with DIV_RST, CMP_AZ, CMP_EN and CMP_CLK in the sequencer's
       order, 20 samples at every corner; rows trip_supply, trip_doubled,
       trip_ground and their 5.0 V twins. The comparator bench prints the
       stored offset's sigma at 0.03 and 0.66 V (0.72 and 0.83 mV at tt, 20
       samples, schematic) against the 1.5 mV share.
   * - DR-20
     - The forward-bias figure scanned p+ into n-well only; the NMOS in the
       isolated p-well at CB were not watched.
     - unmeasured hazard
     - The measurement also scans every NMOS whose body is not ground and the
       isolated p-well (CB) into its deep n-well (CT).
     - Stress bench ``nw_forward_v`` at 5.0 V on every corner, with pytest
       cases for the new scans; row well_forward, still open for two cases
       (see ``signoff/pending``).
   * - DR-21
     - The worst gate figure (5.41 V) was a long-channel delay node in nov
       kicked past VDD by its buffer.
     - margin
     - Such nodes are held firmly.
     - Stress bench ``vg_max_v`` and the device it names: nov's worst is
       5.27 V on the schematic (nov's own bench runs), and the figure is set in
       boot, by the GX hold device's gate to CB (5.44 V, extracted, stress
       bench at 5.0 V).
   * - DR-22
     - Idle current was measured only in a held ground phase.
     - gap in a row
     - The idle bench measures a settled off state after power-up and a held
       ground phase, test pins at their TE-low values, and prints the larger.
     - Idle bench ``off_ua``, ``ground_ua`` and ``current_ua`` at every
       corner; rows ground_no_path and idle_current_stretch.
   * - DR-23
     - A pair large enough to size its offset away loads TAP like TAP itself,
       and storing the offset during DIV_RST stores the reference.
     - breaks limits
     - A small pair with output offset storage during CMP_AZ, both inputs on
       REFS; TAP reconnected while its reset is still on.
     - Comparator bench prints the stored offset at 0.03 and 0.66 V common
       mode, the systematic shift, kickback, a noise estimate and the current
       with EN low; trip rows at every corner with 20 samples.
   * - DR-24
     - A flag set by the supply request is fooled by a 2 ns I1, so CB lifts
       under an empty Cf and the isolated p-well forward-biases into its deep
       n-well.
     - breaks limits (latch-up risk)
     - No flag: nov senses OUT through an NMOS with its gate at VDD and lets
       the lift happen only while OUT reads above about VDD/2.
     - Same runs as DR-17; the forward-bias scan includes CB into CT
       (``b-dnw``).
   * - DR-25
     - DIV_RST rising on the edge where S2 falls resets TAP during the doubled
       decision and puts about 5.3 V across the upper Ct unit.
     - damages a device, breaks a limit in test
     - DIV_RST rises only after S3 has been high for four periods.
     - The trip bench and the stress bench's test-mode pulse raise DIV_RST
       only after S3 has been high for four periods; row mim_stress. The
       sequencer bench checks that DIV_RST rises only after four periods of
       S3 and after the previous CMP_OUT sample; row sequencer_bench.
   * - DR-26
     - The fall budget left out the SETON and M3 steps and Ctop.
     - margin
     - Fall restated; M1 is 200 um (12 ohm) and the stack 110 ohm at ss_hot.
     - Pulse bench ``fall_ns`` and stress bench ``cb_under_v`` at every
       corner; rows fall and cb_under.
   * - DR-27
     - NW charges only through p+ junctions until MWa conducts, 0.61 V of
       forward bias on the supply ramp.
     - breaks a limit
     - A 0.5 Mohm poly resistor (res_xhigh_po, 0.35 by 88 um) from VDD to NW;
       VDD ramps in 10 us or more.
     - Stress bench ramps VDD in 10 us; the ramp case no longer sets
       ``nw_forward_v`` (row well_forward).
   * - DR-28
     - After the last ground phase OUT floats on Cf + Ctop, and the bench
       CMUT's ringing arm swings it below VSS: one pulse at 5.0 V released
       after 80 ns of ground reaches -0.46 V, four cycles -0.71 V (tt).
       OUT is CT, so M4's drain, the deep n-well, CB's p-well and the latch's
       n-well forward-bias.
     - damages a device (latch-up), breaks a limit
     - A ground hold before the release, stated in the datasheet as a rule
       of use: 0.7 us after one pulse and 2.0 us after a burst of up to four
       cycles with the bench CMUT. The sequencer holds S3 from its last
       pulse until TE falls.
     - Release benches ``release_pulse`` and ``release_burst`` at 5.0 V at
       every corner, the last ground width stepped across one 120 ns period;
       rows release_pulse and release_burst. Sequencer bench rule "S3 fell
       after the last pulse with TE still high"; row sequencer_bench.
   * - DR-29
     - The worst gate at 5.0 V, 5.434 to 5.443 V at every corner, was XMGK's
       SETON over CB: SETON was kicked 0.27 V above VDD on the fall by the
       extracted boot's SETON-GW and SETON-SETONB coupling, while CB dipped
       0.18 V below VSS.
     - margin
     - SETON and SETOFF routed away from the tracks that swing while they are
       held, a firmer SETON driver, held stack nodes in nov and the level
       shifters; each stress case ends with the ground hold before OUT is
       released. Every gate is then 5.2 V or less. The held nodes slowed the
       ground-to-supply chain, so G3's drivers in nov are wider and the
       supply screen's strobe keeps 0.99 x VDD at ss_hot.
     - Stress bench ``vg_max_v`` at 5.0 V at every corner, with the device
       and the nets of its terminals in the post script's report; rows
       gate_stress and gate_margin.
   * - DR-30
     - With the four Ct units at the centre of a common-centroid array
       shared with the replica, Ct1's OUT plate lies edge to edge with the
       replica's REFS plate, a trip shift of +0.35 to +0.8 % at the doubled
       strobe that grows with OUT.
     - margin
     - The divider's Ct and Cb units share a centroid among themselves, only
       VSS-plated units face the OUT plate and the midpoints, and the
       replica sits beside them; k_nom comes from the extracted trip run.
     - tdiv's own row divider_ratio in ``signoff/core.toml``, and the trip
       rows of ``signoff/pulser.toml`` on the extracted test channel at
       every corner with 20 samples; k_nom 0.0737 from the extracted trip
       run at tt.
   * - DR-31
     - A full shape sweep of about 9,500 model runs would take CI past its
       share of the time budget.
     - misses the CI aim
     - The full sweep is a make target whose results are committed; CI runs
       the recorded best shapes on transistors and a 3 by 3 by 3 model
       neighbourhood check.
     - Pending: the CMUT model and the shape sweep are not built yet
       (``acoustic_output`` in ``signoff/pending``).
   * - DR-32
     - The reference pulser's pressure gain is a hydrophone reading 4.5 mm
       away, in the far field, where on-axis pressure follows the membrane's
       acceleration; an optimum chosen on face pressure picks other shapes.
     - breaks a figure's meaning
     - p_pp is the on-axis far-field pressure at 4.5 mm, with face pressure
       printed beside it; T1, T2 and T3 run up to 120 ns.
     - Pending, as DR-31 (``acoustic_output`` in ``signoff/pending``).
   * - DR-33
     - A generated cap_mim_m3_2 unit over a generated cap_mim_m3_1 unit: each
       unit's contact column lifts its bottom plate one metal up, so CB's
       met3 lands on the CT met4 plate. Magic's DRC is clean and the
       extraction shorts Cf.
     - breaks every limit
     - Cf's two-layer stack is drawn with plain paint, met3 joined to met5
       only at the array's edge through met4 CB islands, no via4 on CT but
       at OUT's pad; a two-unit stack goes through LVS before the array.
     - Pending: the element's tile is not drawn yet (``element_tile`` in
       ``signoff/pending``). The tile's LVS, top plate first, and its
       extracted Cf in the pulse bench's peak at every corner will cover it.
   * - DR-34
     - The divider's 16 units of 10 um take about 2,420 um2 with their
       spacing, over half of the strip beside Cf, so the tile overruns
       10,000 um2 by 2,600 to 4,600 um2.
     - misses the area aim
     - The tile's area is the drawn, density-checked layout's, against an
       aim of 10,000 um2; the bound from the density rule is about
       12,900 um2 with today's divider and about 10,300 um2 with 5 um units.
     - Pending, as DR-33. The tile's area from LVS and an area goal that
       stays pending with its best figure and records while missed.
   * - DR-35
     - Coupling under the CB plate is about 0.1 fF per um of minimum met2
       track. 20 um of a node held by about 100 kohm (ls_hv's Y) under CB
       takes about 5 uA at the lift and passes the 5.2 V gate aim.
     - margin
     - Weakly held nodes (ls_hv's X and Y, GW, GX, SETONB, SETON, SETOFF,
       nov's delay and stack nodes) stay out of Cf's shadow or run on met1
       under a grounded met2 shield; the GW logic and the latch's set and
       reset devices move beside Cf. In the drawn level shifter X and Y
       already run on short columns of their own with VSS between them.
     - Pending, as DR-33. The stress bench on the extracted tile at 5.0 V at
       every corner, vg_max_v and the device it names; rows gate_stress and
       gate_margin.
   * - DR-36
     - A rail droop of R I N^2 / 2 counts one rail and the wrong sum; the
       far element of a row of N sees r N (N + 1) in series with its
       charging chain, about 77 ohm for 16 tiles, a loss of 0.01 to
       0.02 VDD at the peak rather than 0.26 VDD.
     - breaks a figure's meaning
     - The datasheet gives r per tile and the far element's peak for a row
       of 4 (four extracted tiles on rail resistors) and 16 (the model with
       R_chain + r N (N + 1)).
     - Pending, as DR-33. The four-tile run and the model's row figure.
   * - DR-37
     - The kit's density deck allows at most 60 % metal on li1 to met4 and
       76 % on met5. Cf's single met3 plate alone is 52.5 % of a 100 by
       100 um tile, and with the test channel met3 reaches about 74 %.
     - breaks a kit rule
     - Cf in both MIM layers; everything else on met3 and met4 within the
       remaining share; rails on met5.
     - Pending, as DR-33. The tile and its 2 by 2 array in
       ``signoff/core.toml`` with the density deck.
   * - DR-38
     - The stress sequence runs no burst, and its forward-bias scan reads no
       n+ into the substrate; both hide cases over 0.3 V.
     - unmeasured hazard
     - None yet; the datasheet's Known limits name both.
     - Pending (``well_forward`` in ``signoff/pending``).
   * - R2-1
     - Ground phase: with OUT, CT and CB at 0 the latch is unpowered and
       GPBB sits near 0 V, so an MWb gated by GPBB conducts from NW (at VDD
       through MWa) to OUT, 1.5 mA through the stack for the whole phase.
     - breaks a limit
     - MWb's gate is a node of its own (GW) in the boot block. A PMOS holds it
       at VDD while SETON is high. While SETON is low it reaches CB only
       through an NMOS gated by GPB, so only once a charged Cf has flipped the
       latch, and a PMOS on the same path lets it follow CB up during the lift.
     - Idle bench ``current_ua`` in a settled ground phase at every corner;
       row ground_no_path. Energy is integrated over the full period.
   * - R2-2
     - With TE low, an asserted DIV_RST grounds Ct's midpoint and TAP, so one
       MIM unit of Ct carries the whole doubled output.
     - damages a device
     - DIV_RST is low whenever TE is low and may be high only in the ground
       phase. The stress bench drives DIV_RST low, as the sequencer does with
       TE low.
     - Stress bench ``vmim_max_v``; row mim_stress. The sequencer's reset
       test and bench check that every output is low with TE low, also when
       TE drops in the middle of a pulse; rows sequencer_reset and
       sequencer_bench.
   * - R2-3
     - The serial frame has no defined first bit, so a tester that starts on
       the first TCK edge after TE loses two bits to the reset synchroniser.
     - breaks a limit in test
     - A start bit of 1 before the 16 TDI bits and before the three TDO flags,
       with the sampling edges stated.
     - Sequencer bench cases with the earliest start bit, no start bit, a
       lost start bit and TDI stuck high, and TE rising at several points
       against TCK; row sequencer_bench.
   * - R3-1
     - The offset is stored before the pacing edge, while the tester moves
       VREF to the next screen during the wait, so it is stored at the
       previous reference's common mode.
     - margin (overkill and escapes)
     - CMP_AZ rises only after the pacing edge; DIV_RST falls one period
       after CMP_AZ and one before S1.
     - Sequencer bench rule "CMP_AZ rose before the pacing edge"; the
       test-mode run sets VREF in the pacing wait in its second frame.
   * - R3-2
     - The first CMP_AZ after CMP_EN rises found the latch inputs at 0.35 V
       and its 2.5 uA bias could not settle them, so the first strobe at
       ss_hot and ss_cold stayed undecided and a good part failed the
       supply screen.
     - breaks a limit in test
     - The latch bias runs at 10 uA while EN is high.
     - Test-mode run, first frame at every corner; row testmode_passes.
