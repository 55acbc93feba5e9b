Design review
=============

This note lists the findings of the review of the plan (R1 to R9), the findings of the unit array's first extraction, filed as issue 10 (R10 to R13), the findings on Magic's reading of the MIM and on the next steps (R14 to R18), the cases of a second review of the plan, filed as issue 8 (C1 to C3), the findings of a third (N1 to N4) and of a fourth on simulating the extracted DAC (S1 to S4). For each one we give the fix we adopted and what covers it. So far the MIM unit, the common-centroid unit array, the trim capacitor, the sizing script, the thick-oxide device generator ``Mos``, the three-level switch ``sw3`` and its break-before-make bench, the guard ring with its ring check, the bridge study with its weight measurement, the DAC ``Dac3Level`` at schematic level, and the SAR loop with its trim search are built. Most rows therefore name the pending row that will hold their test until it exists.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 12 26 7 30 14 7

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - Break-before-make conduction rule
     - At ff, 3.63 V an off s1 PMOS has its gate at 3.63 V and its drain on the plate at 1.815 V. Taking VGS against the lower terminal reads 1.815 V, above \|VTH\| - 0.1 V, so a correct driver looks as if it overlaps and ``gap_ps`` goes negative.
     - high
     - An NMOS conducts while VG - min(VD, VS) > VTH - 0.1 V, a PMOS while max(VD, VS) - VG > \|VTH\| - 0.1 V, and a gate while either of its devices does. VTH comes from a replica device in the deck at the same source-bulk bias, because it cannot be read from the renumbered extracted netlist. Every bottom plate is labelled in the top cell so it can be probed under a layout fault.
     - The bbm bench (``benches/bbm.sp``, ``crumbcap/analysis/bbm.py``) applies the rule with replica thresholds that follow each switch's source-bulk bias, and the row ``bbm_gap`` in ``signoff/prims.toml`` holds the gap of the extracted ``sw3_msb`` and ``sw3_lsb`` at 200 ps at ff, 3.63 V, 0 and 85 degC (1115 ps at least in ``signoff run``). ``tests/test_bbm.py`` covers the rule in both terminal orders, the off PMOS of this finding, gaps of 199 and 201 ps and overlaps in both directions on synthetic waveforms, off switches in the settled states of the extracted cells, and the gap against a schematic run that reads drain currents (they agree within 7 %, and the test allows 30 %). The fault ``no_break_before_make`` is caught by ``bbm_gap``. The bottom plate and gate nets are labelled in the top cells (``tests/test_sw3.py``). Still open (``dac:spec:break_before_make``): the locked row on every bit of the drawn DAC.
     - open, cells met
   * - R2
     - ``.noise`` inside ``linearity``
     - In the sampling state the ``nfet_g5v0d10v5`` devices are fully on, and the kit gives them negative thermal noise, so ``.noise`` reads low or NaN. Failing ``linearity`` on that voided dnl, dnl_yield, inl, subdac_step and trim_monotonic at all 18 points for the sake of a stretch row.
     - high
     - ENOB moves to its own ``enob`` bench with noise rms sqrt(2kT/CX) from the measured X capacitance. ``.noise`` runs in a separate process as a cross-check, and its failure leaves only the stretch row unmet.
     - Not built yet (``crumbcap:spec:enob``). The enob bench and a test of the noise figure against 2kT/C.
     - open, fix planned
   * - R3
     - Bridge cannot be centred
     - At tt a bridge drawn as a unit in the grid gives Cb(0) = Cu + Cxy = 105 fF, already above the ideal Cb* of about 103 fF. Every trim code only adds capacitance, so subdac_step fails at every code.
     - high
     - Cb0 is a MIM of its own size, about Cb* - 3.5 Ct with the X-Y coupling counted in the bridge, and is sized from the first extraction. The study must show the best code t* inside 1 to 6 at nominal and at both MIM corners (edge growth 0.055 and 0.245 um).
     - ``crumbcap/dac/bridge.py`` solves the node equations of X and Y for Cb*, and the bridge study (``doc/bridge_study.md``) sets Cb0 to 7.35 um (112.50 fF at nominal). With the unit array's extraction, the switches' load fitted to the schematic and 0 to 30 fF for the route of Y, the crossing of the step error lies between 3.25 and 5.89 over 4 sigma of mismatch, so the best code stays between 3 and 6 at nominal and both MIM corners. The reset's 32 um Y hold (N2) added about 25 fF to Y and moved the nominal crossing from 3.59 to 4.18, and Cb0 is re-centred once the DAC is extracted. ``tests/test_bridge.py`` checks Cb* = Cu and 16/15 Cu against their closed forms and against an ngspice run of the same network. The schematic's weights give codes 4, 3 and 4 at tt, ss and ff. Still open: the same on the extracted DAC and linearity at the 18 points (``dac:spec:subdac_step``).
     - open, study done
   * - R4
     - Trim step at the MIM corners
     - At cap high (2.23 fF/um2, edge growth 0.245 um) Ct is 3.46 fF rather than 2.65 fF. With Cu = 100 fF the half-step error reaches 0.21 LSB against 0.25 LSB, and 0.5 fF of coupling onto the trim node uses up the rest.
     - high
     - ``sizing.py`` evaluates every bound at nom, cap high and cap low and adds the trim-node coupling to Ct (0.5 fF estimated until the bridge study extracts it). The unit grows to 7.6 um (about 120 fF at nominal), and ``python -m crumbcap.dac.sizing`` prints a worst half step of 0.2027 LSB at cap high. A test fails when the worst-corner half step exceeds the design limit of 0.22 LSB.
     - ``tests/test_sizing.py`` fails a case at 0.2201 LSB against 0.22 LSB, in both orders. The bridge study counts Magic's reading of each trim node in ``trimcaps`` (0.114 to 0.490 fF) and finds every increment within 0.94 to 1.11 of the mean step. The coupling in the DAC's extraction waits for its layout (``crumbcap:bridge``), and the rows at the 18 points for the linearity bench (``dac:spec:subdac_step``, ``dac:spec:trim_monotonic``).
     - covered for the design limit, open for the extracted coupling
   * - R5
     - Planted VCM-switch fault may not fail
     - At the msb_settling point (ss, 2.97 V, 85 degC) bit 8's own s0 is open during the MSB step and the return current flows through the other bits' s0. Narrowing bit 8's s0 leaves settling at 4.7 ns, and narrowing bit 7's gives 34 to 39 τ0, which fails 25 ns only when τ0 is above about 0.7 ns.
     - high
     - The fault narrows bit 7's p-side s0 in both views, and the settling bench holds bits 7 to 0 through their own s0. A multi-branch RC model from the extracted R and C cross-checks settling and predicts the faulted figure. If the prediction stays under 25 ns the fault is listed as a miss, and the switches are never slowed to make it catchable.
     - The switches are sized in proportion to their capacitors (``doc/sw3.md``). At the msb_settling point the schematic gives τ0 = 1.33 ns for a unit's s0, above the 0.7 ns named in the finding, so the fault is expected to fail the row. Not built yet (``crumbcap:fault:vcm_switch_narrow``): the settling bench, the RC model test and the ``vcm_switch_narrow`` fault.
     - open, switches sized
   * - R6
     - Inverted-comparator fault crashes
     - Transition levels computed from DAC levels never see the comparator's sense. A loop that returns only codes 0 and 1023 gives LSB = 0 and a NaN DNL, which is a crash and does not count as a catch in signoff.
     - high
     - Transition levels come through the SAR loop itself, by code density over a ramp of 256 points a code. An inverted or flat transfer gives a finite failing figure (a missing code has DNL = -1), and a NaN weight fails the run with a message. The fault runs as a unit test of the loop on fixture weights, with no extraction.
     - ``crumbcap/analysis/sar.py`` finds the code widths by code density through the loop itself (``doc/linearity.md``). ``tests/test_sar.py`` holds the code density to a hand calculation of the DAC levels within 0.01 LSB, gives an inverted comparator and a flat transfer ``dnl_lsb`` = 1 with a finite INL, and fails NaN, infinite, negative and garbled weights with a message. The fault ``inverted_comparator`` in ``signoff/dac.toml`` flips the comparison and runs the loop's test on the schematic's weights, which prints ``dnl_lsb = 1.0000`` and fails; it was caught in 8 s in a trial run.
     - covered
   * - R7
     - Sampling start
     - At ff, 3.63 V a sampling switch that closes on the rising edge of ``smp`` moves X by up to 1.8 V while every bottom plate floats for the gap of at least 200 ps. A p-side plate is driven towards 5.4 V (clamped near 4.3 V by the s1 diode) and n-side plates below -0.6 V.
     - medium
     - The block raises ``smp_ok`` once the slowest cell's s0 conducts, and the port table states that the sampling switch must wait for it. The bbm bench adds a reset followed by a full-scale sample at ff 3.63 V and ss 2.97 V and fails if any plate leaves -0.3 V to VDD + 0.3 V. C1 and C2 below show cases that ``smp_ok`` alone does not cover.
     - ``Dac3Level`` raises ``smp_ok`` from an AND tree of the 18 s0 nets and ``late``, the timer's signal that starts the second phase of the reset (N2). ``tests/test_reset.py`` runs the schematic from uniform and mixed end codes and finds ``smp_ok`` after the slowest s0 at every point, 17.8 ns after ``smp`` at ff, 3.63 V, 0 degC and 37.0 ns at ss, 2.97 V, 85 degC. The sampling case is built: ``crumbcap/analysis/reset.py`` samples the opposite full scale at ``smp_ok`` through a kit-device gate of 0.7 times the main s0 switches' resistance, and reads both break-before-make directions of every cell. On the schematic it reads 0.182 to 0.226 V, on Magic's C-only extraction of the layout 0.248 to 0.258 V (``doc/dac.md``). Open (``crumbcap:bench:plate_excursion``, ``dac:spec:break_before_make``): the 0.3 V row and the locked row on signoff's RC netlist, which ngspice does not simulate within CI.
     - open, ``smp_ok`` built
   * - R8
     - ``trim`` on a fresh machine
     - ``trim build/extract/dac_tt.spice`` fails on an empty ``build/``, because only ``make extract`` writes that file and the user never types it.
     - medium
     - The ``dac`` command builds the layout and runs ``signoff extract``, copying the result to ``build/extract/dac_tt.spice``. ``trim`` on a missing file exits 2 and names the command that makes it.
     - ``tests/test_cli.py`` runs the architecture's commands in order in an empty folder: ``prim mimarray``, ``prim guardring``, ``dac`` at ss, 85 degC, 2.97 V, which writes ``build/extract/dac_tt.spice``, and ``trim`` on that file, which reads the small DAC's weights and searches its trim codes. ``trim`` on a missing file names the ``dac`` command, and ``dac --extract-only`` (``make extract``) stops after the extraction. ``make mc`` on a missing netlist names the ``dac`` command too.
     - covered
   * - R9
     - CI wall clock
     - About 212 ngspice processes and six fault copies that re-extract take 66 to 72 minutes serially on 2 cores, over the 60-minute cap.
     - high
     - ``inverted_comparator`` runs as a unit-test fault. A weight run solves 16 states instead of 72 (the nine bits at one trim code, then the sub array at each other code). The primitives' rows run at tt, ss and ff only. Every item is timed on 2 cores, and the budget table keeps 15 % slack.
     - ``doc/ci_budget.md``, updated at every step.
     - covered

Findings of the unit array extraction
-------------------------------------

These come from the Magic extraction of the 6 x 8 unit array at tt (``arrayratio`` in ``signoff/prims.toml`` at 42da9a8). The figures before and after the fix are in ``doc/unit_array.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 12 26 7 30 14 7

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R10
     - X-Y wiring in parallel with the bridge
     - 16.9 fF of wiring from X to Y and 6.2 fF from X to the bridge's bottom plate add about 23 fF to the bridge, 8.7 trim steps of 2.65 fF and more than the trim range. Wiring does not follow the MIM corners, so at cap high it alone moves the best trim code by about 1.3 codes. The met4 pads overhung the met3 plates, so X and Y pads faced each other across the band boundary, and the Y riser ran beside the X band for four rows.
     - high
     - Met4 pads inside the capm. Each row's strap runs over the spares and dummies at its end to a riser outside the dummy ring, on the left for X and on the right for Y. A met4 vss line in each row gap between the bands. The bridge's top plate is reached by one column of via3 under the X strap.
     - Row ``xy_coupling`` (at most 4 fF) at tt, ss and ff, 2.491 fF in ``signoff run signoff/prims.toml`` on the band of R16, of which 2.158 fF is Magic's count of the band over the bridge (0.379 fF at 423e6e3). ``tests/test_arrayratio.py`` compares the figure with a sum, computed in the test, of the extracted netlist's capacitors between each pair of nets and tests 3.999 and 4.001 fF. ``tests/test_mim.py`` checks the vss line in each gap and that neither top net's met4 comes within 1 um of a unit of the other net.
     - covered
   * - R11
     - Bridge bottom plate in the bus channel
     - The bridge's bottom plate (Y in the DAC) left the centre slot on a met2 track and ran about 90 um as a met1 bus between switched buses, with 7.1 fF to s8, 5.9 fF to m1, 4.8 fF to m8 and 4.5 fF to m16. The array's figures could not see it, because the bridge had a port of its own.
     - high
     - The bridge sits at the left end of the upper Y row, with its tab on top. A via3 in the tab takes the bottom plate to met4, and a link joins the first Y unit of the row. The X band's spare lies under the bridge, and the slot beside it goes to s8. The bridge is a MIM of its own size (Cb0, 7.4 um for now) centred in a slot of the unit pitch, and the schematic ties it from X to Y with no port of its own.
     - ``tests/test_mim.py``: Y holds the bridge's plate and no met1 or met2, and the bridge has its own size in the netlist and the layout. ``arrayratio`` drives every switched group with the bridge in place, so rows ``cross_coupling``, ``carry_err`` and ``ratio_err`` see any such coupling.
     - covered
   * - R12
     - Switched bottom plates onto the other top net
     - Sub bottom plates reached X (s8 1.09 fF, s4 0.46 fF, s2 0.25 fF) and main bottom plates reached Y (m16 0.70 fF, m8 0.52 fF). Such coupling is a weight error that no trim code corrects.
     - medium
     - The vss lines and the straps of R10 keep each net off the other band's plates.
     - Row ``cross_coupling`` (at most 0.5 fF) at tt, ss and ff, 0.142 fF (s8 onto X) in ``signoff run signoff/prims.toml`` on the band of R16. ``tests/test_arrayratio.py`` fails a fixture with 1 fF from s1 onto X, tests 0.4999 and 0.5001 fF on a sub and a main group, and picks the greatest in both orders.
     - covered
   * - R13
     - Ratio error against a mean that holds the group
     - ``ratio_errors`` compares each group with the mean unit of its net, which includes the group. An m16 0.09 % heavy reads 0.0435 % and passes although its carry error is about 0.23 LSB, while an m1 0.06 % heavy fails although it is worth 0.01 LSB.
     - medium
     - ``carry_err_lsb``: each binary group's unit against the mean unit of the other groups on its net, times the group's weight in LSB (16 a main unit, 1 a sub unit). ``ratio_err`` stays as it was. When the lower groups are off rather than the group itself, the figure counts them as if they held as many units as the group, so it reads the carry into m16 at 16/15 of its size.
     - Row ``carry_err`` (at most 0.1 LSB) at tt, ss and ff, 0.0191 LSB at ff (m8) in ``signoff run signoff/prims.toml`` on the band of R16. ``tests/test_arrayratio.py`` reads a heavy m16 at its full 0.2304 LSB, tests 0.0999 and 0.1001 LSB in both signs, picks the greater of m16 and s8 in both orders, and compares the figure with a sum, computed in the test, of the extracted netlist's capacitors between each pair of nets.
     - covered

Findings on Magic's reading of the MIM and on the next steps
-------------------------------------------------------------

R14 comes from a probe of Magic's extraction with single MIM cells beside control cells without ``capm`` and via3. R15 to R18 come from a reading of the plan for the MIM repair, the guard ring, the bridge study and the DAC layout. The figures of the repair are in ``doc/unit_array.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 12 26 7 30 14 7

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R14
     - Magic counts met4 over a capm
     - Magic's sky130A tech puts ``capm`` on its own plane with no parasitic entry, so met4 over a MIM couples to its met3 as if nothing lay between. The landed units, with a pad over the whole plate, read 125.06 fF against 120.125 fF from the model, while the bridge with one via3 column read close to its model, which moves the best trim code read from the extraction about 1.6 steps from silicon's. A via4 on a via3 over ``capm`` makes Magic drop the MIM's top contact.
     - high
     - Every unit and Cb0 carry the same met4 band with via3 beneath and no pad, so the excess is nearly one fraction of each. ``crumbcap/analysis/overlap.py`` computes what Magic counts inside each capm outline from the layout and the tech's coefficients, and the row ``trim_shift`` holds the shift of the best code at 0.25 step at tt, ss and ff. No via4 is drawn.
     - Row ``trim_shift`` in ``signoff run signoff/prims.toml`` with the 7.35 um bridge: -0.029, -0.022 and -0.066 step at tt, ss and ff (``doc/unit_array.md``, Bridge size). In the run before the bridge went to 7.35 um, the fault ``bridge_full_pad`` read -1.17 step at ff and was caught. ``tests/test_overlap.py`` holds the unit's C_ov within 10 % of Magic's extraction of the probe cell ``mim_unit`` (7.6 % under), the whole plate's count within 2 % for ``mim_unit`` and 5 % for ``mim_trim``, and the fringe form within 1 % of Magic on three met4 squares. Listed miss: Ct's C_ov inside the outline is half of what Magic extracts for ``mim_trim``, because the lead's crossing of the plate border lies outside the outline. ``tests/test_mim.py`` checks that each unit and the bridge have exactly the band over their capm.
     - covered
   * - R15
     - Area of the switch rows
     - The ``sw3`` cells of one side (52.32, 42.70, 39.70 and 38.92 um wide) come to about 370 um in one row, four times the 92 um array, so two sides give a box of about 72,700 um2 before rings and trim, against 50,000.
     - high
     - Each side's cells fold into five rows no wider than the array with its ring, about 95 by 173 um a side.
     - The locked ``area`` row on the DAC's layout: 48,126 um2 at 9e50ffa. Each side's sw3 cells stand in five rows of up to 96.4 um against the spine, and the box is 217.05 by 221.73 um with the logic and two routing channels (``doc/dac.md``).
     - covered
   * - R16
     - Which contact is the same on every MIM
     - A full pad on every MIM puts the bridge's own overlap (about 4.6 fF) into ``xy_coupling``, over its 4 fF. One via3 column on every MIM leaves the row straps over each unit (about 1.8 fF) and not over the bridge (0.4 fF), a shift of 0.53 step at nominal and 0.7 at cap low.
     - high
     - The same met4 band across every unit and Cb0, with via3 beneath and no pad. Ct is one cell with one via3 under a least met4 lead, and 2 Ct and 4 Ct are two and four copies of it.
     - Rows ``xy_coupling`` (2.491 fF) and ``trim_shift`` (above). C_ov is 2.226 fF for the mean unit and 2.158 fF for the bridge. The cells ``mim_unit``, ``mim_trim`` and ``trimcaps`` pass drc, lvs and pex; ``tests/test_mim.py`` checks Ct's one via3 and lead and the copies per node in netlist and layout, and ``tests/test_overlap.py`` holds every copy's C_ov within 8 % of the lone Ct's.
     - covered
   * - R17
     - Smallest trim increment
     - A trim node's own coupling c to X does not scale 1:2:4, so code 3 to 4 moves Cb by Ct - c. With c = 0.7 fF, which the half-step test passes, the increment at cap low is 1.28 fF against half the designed step (1.34 fF), and ``trim_monotonic`` fails at all six ff points.
     - medium
     - ``sizing.py`` bounds the code 3 to 4 increment, Ct - c, at cap low against half the designed step Ct + c, with c as an input. The bridge study extracts each node's c.
     - ``python -m crumbcap.dac.sizing`` prints 1.481 fF against 1.241 fF with the 0.5 fF estimate. ``tests/test_sizing.py`` checks the finding's case (1.28 fF against half of 2.68 fF fails) and fails a coupling 0.1 aF past Ct / 3 while one 0.1 aF inside passes. The bridge study counts Magic's reading of each node in ``trimcaps`` and finds the code 3 to 4 move at 0.94 of the mean step at cap low. The c in the DAC's extraction waits for its layout (``crumbcap:bridge``).
     - covered for the estimate, open for the extracted coupling
   * - R18
     - Two vss nets under a guard ring
     - A psub ring around the unit array taps the substrate, while the array ties its dummies to a met1 vss with no tap. Nothing joins the two, so LVS of ``guardring_psub`` sees the top vss pin on the ring alone and the array's vss as a second net.
     - medium
     - The ring joins the contents' net of its own name on met1, and a test finds one vss net.
     - ``GuardRing`` joins the array's vss line with a met1 strap (``doc/guardring.md``). ``tests/test_guardring.py`` extracts ``guardring_psub`` with Magic's ``extract unique`` and finds one vss net, and the same probe finds two on a small array whose join was taken out. ``guardring_psub`` passes drc, lvs and pex in ``signoff/prims.toml``.
     - covered

Cases of issue 8
----------------

C1 has been run on the DAC's schematic, and its rule changed with the two-phase reset. C2's sampling case runs in the bbm bench, and its entry in the port table is open. C3 is built into the trim search and tested with its own numbers; the linearity bench that runs the search at the 18 points is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - id
     - case
     - status
     - rule the design will follow
     - pending
   * - C1
     - At ff, 3.63 V a conversion ends with the p-side 8, 4 and 2 Cu sub plates at VREFN and the 1 Cu plate at VREFP, which leaves Y near 0.34 V. When ``smp`` rises the Y reset closes at once while the plates float for the gap, so Y is pulled up by as much as 1.47 V and the 1 Cu plate heads from 3.63 V towards 5.1 V, into the PMOS n-well diode. ``smp_ok`` holds back only the switch on X, and the uniform starting code moves every sub plate inward, so ``plate_excursion_v`` would still pass.
     - Y reset rebuilt in two steps; ``tests/test_reset.py`` keeps every plate within 0.21 V of the rails from p-side sub codes 0001 and 1110 on the schematic
     - Y is brought to VCM by a weak gate while every plate is still driven by its reference, and a strong gate holds it while the plates return to VCM (``doc/dac.md``). Closing the Y reset after s0, the first rule, left a plate 0.81 to 0.92 V beyond the rails once the reset had two phases. ``plate_excursion_v`` is also run from mixed sub codes such as 1110 and 0001.
     - ``crumbcap:case:y_reset_mixed_codes``
   * - C2
     - At 3.63 V, with a previous p-side sample of 0 V and a next one of 3.63 V, the plates are at VCM and X is back at 0 V after reset. When the sampling switch closes the plates jump to 1.815 + 3.63 Rs0 / (Rs0 + Rsample), with Rs0 the parallel resistance of the main s0 switches. For Rsample = Rs0 / 3 that is 4.54 V on the p side and -0.91 V on the n side, and waiting longer for ``smp_ok`` changes nothing because X keeps its charge.
     - not built yet
     - The port table states the least sampling-path resistance allowed at xp and xn (about 0.7 Rs0 for the 0.3 V row), and ``plate_excursion_v`` is run with that value between opposite full-scale samples. If that bound is too tight for the sampling switch, X is precharged to VCM before sampling instead.
     - ``crumbcap:case:sampling_switch_strength``
   * - C3
     - ``dnl_lsb`` is taken at the trim code with the least worst \|DNL\|, but ``subfs_err_lsb`` at the code nearest the ideal step, and one trim step moves both by about 0.31 LSB. Code 4 gives a step error of +0.09 LSB and an MSB DNL of -0.51, code 3 gives +0.40 and -0.20. The bench would report dnl 0.40 from code 3 and subdac_step 0.09 from code 4, so both rows pass although no single code meets both.
     - built into the trim search and tested
     - ``subfs_err_lsb`` is reported at the same ``trim_code`` as ``dnl_lsb``, ``inl_lsb`` and ``majorcarry``, and the trim search prefers codes that meet both limits. ``crumbcap/analysis/linearity.py`` does this; ``tests/test_linearity.py`` keeps code 3 (0.40, 0.40) over code 4 (0.51, 0.09), where neither meets both, takes a code 5 that meets both (0.45, 0.20) over code 3, and moves the choice at 0.2499 and 0.2501 LSB of step error and at 0.4999 and 0.5001 LSB of DNL.
     - none; ``majorcarry`` is not built

Findings of the third plan review
---------------------------------

The third review read the plan for the two-phase reset, the matched pair and mirror, the SAR loop and trim search, the linearity bench and its faults, and the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 4 12 26 7 30 14 7

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - N1
     - CI over its hour
     - One 16-state weight run takes 20 to 27 s, so the 58 linearity runs take 10 to 13 min on 2 cores against 8. Each DNL-side fault re-extracts the DAC and runs 18 points, 24 to 33 core-minutes for three faults, and CI comes to about 58 to 68 min against 60.
     - high
     - The DNL-side faults fail project rows that read the same figures at tt, 3.3 V, 0 degC alone, with the locked limits. The test of the user's commands runs on a small DAC, and linearity is timed again on the first extracted DAC.
     - Not built yet (``crumbcap:bench:linearity`` and the DNL-side faults). ``doc/ci_budget.md`` records each new item on 2 cores as it lands.
     - open, fix planned
   * - N2
     - Plates float at reset
     - Each cell returned to VCM through its own gap while the s0 switches started to conduct over about 300 ps at ff. A floating plate followed X, so the p-side 1 Cu plate reached VDD + 0.78 V at ff, 3.63 V, 0 degC on the schematic, where its own s1 PMOS conducts again, and the break-before-make row would fail at reset.
     - high
     - ``smp`` turns every s1 and s2 off first, and one common signal turns every s0 on once the slowest has stopped conducting. Since that alone left a plate 0.81 to 0.92 V beyond the rails, Y is also held at VCM through the reset, brought there slowly while the plates are still driven, and X is tied to VCM until ``ok_b`` falls, though it follows the plates' return (``doc/dac.md``).
     - ``tests/test_reset.py`` runs the schematic from uniform and mixed sub codes at ff 3.63 V, 0 and 85 degC and ss 2.97 V, 85 degC. The worst plate goes 0.183, 0.188 and 0.210 V beyond the rails, the least gap of any cell is 1340, 1598 and 2487 ps, and no s0 starts until every reference switch is off. The same file tests the excursion and gap measurements on synthetic waveforms at 0.299 and 0.301 V and 199 and 201 ps. Still open (``crumbcap:bench:plate_excursion``, ``dac:spec:break_before_make``): the same transitions and the sampling case on the extracted DAC.
     - open, schematic met
   * - N3
     - Pattern blind spot
     - The kit's mismatch has no position term and the library extracts with capacitance only, so an AABB pair or a mirror with its reference fingers at one end reads the same offset and sigma as a common-centroid one. A well-matched pair reads microvolts, which signoff takes for a missing unit prefix.
     - medium
     - Both cells extract with resistance, a centroid check holds the halves' gate-area centroids within 5 nm with the fault ``pair_pattern_aabb``, and the offset is printed in uV and listed in ``as_printed``.
     - ``matchedpair_n`` and ``mirror_p`` extract with ``parasitics = "rc"``; ``pair`` lists ``offset_abs_uv`` and ``offset_mv`` in ``as_printed``, and ``mirror`` its two ratio figures. ``crumbcap/checks/centroid.py`` runs in ``make centroids`` before ``signoff run``, and the fault ``pair_pattern_aabb`` (both rows AAAABBBB) reads 12,040 nm and is caught. ``tests/test_centroid.py`` passes 4.9 nm and fails 5.1 nm for a pair and a mirror, and fails AABB and a mirror with its reference at one end; ``tests/test_pair_mirror.py`` passes the drawn cells at 0.000 nm, fails the same fingers drawn AAAABBBB, and reads a copy of the pair with about 24 ohm more in half A's source at -314 uV against -0.012 uV as drawn (``test_longer_source_on_one_half_reads_a_larger_offset``), so the RC extraction sees a one-sided source.
     - covered
   * - N4
     - Inverted comparator divides by zero
     - With an inverted comparator every input converts to code 0 or 1023, so codes 1 to 1022 have width 0, one LSB as their mean width is 0, and DNL is 0/0. The planted fault would crash, which is no catch.
     - medium
     - Where no ramp point falls in codes 1 to 1022, 256 ramp points count as one LSB, so those codes read DNL = -1.
     - ``sar.from_widths`` takes 256 points as one LSB where no point falls in codes 1 to 1022, and leaves the INL uncorrected then, so a dead transfer reads 1022 LSB of INL and not zero. ``tests/test_sar.py`` gives an inverted comparator (the comparison patched in the test) and a flat transfer each ``dnl_lsb`` = 1, and a transfer with a single inner point a finite LSB of its own.
     - covered

Findings on simulating the extracted DAC
----------------------------------------

The fourth review read the plan for simulating the DAC's RC netlist, with the timing runs of ``doc/ci_budget.md`` and signoff's manual. ``doc/simulation.md`` holds the runs that cover these rows.

.. list-table::
   :header-rows: 1
   :widths: 4 12 26 7 30 14 7

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - Transients over their shares
     - A 20 ns MSB step cost 179 s of transient on the supply-merged RC netlist with a 20 ps print step, so ``majorcarry`` at 18 points came to about 63 core-minutes and the reset bench to about 66 min a point, past signoff's 30 minutes for a run.
     - high
     - Every bench sets its print and maximum steps and its ``minutes`` by measurement, and ``doc/ci_budget.md`` holds each row's cost at every point before the bench lands. A row that does not fit stays pending with its measured time.
     - ``doc/ci_budget.md`` (Cost of each row of the DAC) gives each row and fault measured or projected from the runs of ``doc/simulation.md``. ``crumbcap/analysis/msbstep.py`` measured the MSB step at ss on both netlist forms (308 s and 190 s of analysis at 20 ps). The reset bench landed as ``bbm`` in ``signoff/dac.toml`` with its steps set by measurement: trtol 0.5 and a 1 ns largest step read the excursion within 0.9 mV and the gap within 0.4 ps of a 20 ps step at ff 3.63 V 0 degC, and each end code resets from the settled end of its conversion. Its rows and fault took 36 min of CI against 10 in the run at 685bb77 (``crumbcap:ci:bbm_share``). Still open: ``crumbcap:bench:majorcarry`` and ``crumbcap:bench:settling``.
     - open, reset bench over its share
   * - S2
     - Samples redo the operating point
     - One weight point on signoff's netlist took about 67 s, so 18 points and 40 samples, 58 runs, took about 32 min on 2 cores against 8, and 40 of them redid the operating point only to redraw 174 MIMs.
     - high
     - A sample's MIMs are drawn in numpy from the kit's mismatch parameters with the run's seed, on the tt network read once a netlist; the draw is compared once with ngspice's.
     - ``crumbcap/analysis/mimdraw.py`` draws each MIM with sigma from ``sw_mm_cmim`` and the model's growth, and ``weights.py --seed`` (or ``$SIGNOFF_SEED``) solves the cached tt network with it: about 23 s for the first sample and 1.8 s for each after it on the extracted DAC, pinned to one core. ``tests/test_mimdraw.py`` checks the unit's sigma against the kit's formula and the numpy draw against it; ``tests/test_samples.py`` checks that the network is read once under the lock. Listed miss (``crumbcap:case:mim_draw_sigma``): over 200 units ngspice's draw and numpy's are 11.1 % apart against 10 %.
     - covered, one listed miss
   * - S3
     - A project netlist reaches every copy
     - ``extracted =`` is a key of the cell, so every bench and every fault's copy would get the project's netlist, which signoff refuses when it does not match the schematic. The bridge-short copy shorts X and Y in the layout alone, so its DNL row would error, and an error is no catch.
     - high
     - ``extracted`` stays unset. The transient benches merge the supply pieces of ``$SIGNOFF_NETLIST`` themselves, after comparison runs on the whole netlist.
     - ``signoff/dac.toml`` sets no ``extracted``. ``spice.merge_supplies`` joins the pieces of vdd and vss and drops the 16,281 resistors between them, keeping every other element (``tests/test_merge.py``). The MSB step at ss reads the whole netlist's figures within 10 uV and 0.95 % on the merged one. The reset bench on the whole netlist reads the gap 31.1 ps longer and the excursion 2.9 mV higher than on the merged one at ff 3.63 V 0 degC, so the gap is outside the merge's 20 ps, on the safe side. The bench runs merged in ``signoff/dac.toml`` and the comparison stays open (``crumbcap:sim:supply_merge_reset``).
     - open, reset gap outside its bound
   * - S4
     - The solve assumes the trim connection
     - One operating point fixes the trim switches in one code's state, so a solver would assume which trim node joins Y at the other codes. With the trim bus reversed in both views, the chip ties the 4 Ct node at code 1 while the solver ties the 1 Ct node, ``trim_monotonic`` still reads 1, and ``trim`` would print a code that selects other capacitors.
     - medium
     - The connection of every plate and trim node in every state is read from the circuit in the same run by a dc walk through the states, and the AC cross-check runs at two trim codes.
     - ``weights.py`` walks 24 states in one dc sweep and joins nets through every device that conducts in each state. ``tests/test_weights.py`` reverses trim bits 0 and 2 in a copy of the schematic: the walk finds 10.58 fF (4 Ct) joined to Y at code 1 on both sides against 2.645 fF as drawn, and the step error at code 1 moves by three trim steps. The network agrees with the AC transfer of the same states within 1.8e-6 of the total on the schematic at every code, and within 4.7e-6 on the extracted DAC (``doc/simulation.md``). ``tests/test_network.py`` checks the solve against the charge equations of a hand-written network within 1e-9.
     - covered

Closing a row
-------------

A row closes when the test or run named for it is in CI and passes. Its pending key is then removed from ``signoff/pending``. A row marked "open, fix planned" has a fix in the plan but nothing yet that checks it, so it stays open in the pending list until its test exists.
