Design review table
===================

Each finding of a review of the plan has one row here.
A row gives the case that fails, how severe it is, what was changed (or why nothing was), the test or run that covers it, and its status.
A status of open means that the part the finding concerns is not built yet, and it names the row of ``signoff/pending`` that holds it until then.

The severities used are these:

- *blocks a binding row*: a row of the specification could not be met or measured.
- *hides a fault*: a check or figure could pass on a broken design.
- *overruns a budget*: CI or a current budget would be exceeded.
- *fails a good layout*: a check would refuse a layout that is correct.
- *none*: a weakness that puts no row at risk, recorded with its figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R1
     - A flipped voltage follower driving the LDO pass gate cannot rise above VOUT, so 1.9 mA (tt) to 5.9 mA (ff_cold) still flows at light load and VOUT rises above 1.236 V.
     - blocks a binding row
     - The pass gate is driven by a stage referred to VIN that spans about 0.6 to 1.55 V.
     - ``vout_light`` and ``iq`` at every corner, with the pass gate voltage printed by the ``dc`` bench
     - open, ``unbuilt:ldo:schematic``
   * - R2
     - Both LDO loops close inside ``capless_ldo``, and no probe can be inserted inside an extracted cell, so the phase-margin rows had no figure after extraction.
     - blocks a binding row
     - Stability is judged from the load step as ``ring_full`` and ``ring_light`` (second extreme over the first, at most 0.25), compared once with a loop-gain run on the schematic.
     - the ``step`` bench, and the loop-gain comparison on the schematic
     - open, ``unbuilt:ldo:schematic``
   * - R3
     - An n-type tile with ports D G S B inside a p+ ring extracts B and VSS as one net, so LVS with pins fails on every n-type case.
     - blocks a binding row
     - An n-type tile has no body port, and its netlist ties the body to VSS. A pfet tile brings out its n-well as B.
     - lvs of ``signoff run signoff/tiles.toml`` on every n-type and pfet case in ``tests/cases/``
     - covered, every nfet_01v8_lvt and nfet_03v3_nvt case, and every pfet_01v8_lvt case with its B port, match in the run recorded in ``reports/ci-budget.md``
   * - R3, also seen
     - A pfet_01v8_lvt device reaches only 3.6 to 4.5 GHz at 10 uA per um, so an ``rf_ft`` row on an unnamed device could not be met.
     - blocks a binding row
     - The ``rf_ft`` row names the largest nfet_01v8_lvt device case.
     - the ``rf`` bench on ``dev_nlvt_w4_f16``, whose choice ``rf.test`` checks against the cases
     - covered, met at every corner
   * - R4
     - With a control voltage VQ, the Q-cell tail current is readable only as a device current, which a deck may read only on the schematic, so ``hand_qbias_pct`` had no figure after extraction.
     - blocks a binding row
     - Q is set by a current IQ into the tail mirror, and the hand figure compares IQ.
     - the ``hand_q`` row, met on the schematic at 15.7 % (tt) in the run of ``reports/ci-budget.md``
     - covered on the schematic; after extraction with ``unbuilt:bandpass:layout``
   * - R5
     - A metal tie between TANKR and VDD inside the block makes one net with two labels, which the written schematic cannot express without an ideal element, so LVS fails. Feeding TANKR from the bench alone would leave the tank current out of ``idd_ma``.
     - blocks a binding row
     - Inside the block only the bypass filler touches TANKR, every bench ties TANKR to the source that feeds VDD, and ``idd_ma`` is that source's current plus IBIAS and IQ.
     - lvs of ``bandpass_amp``, and the ``current`` row
     - covered on the schematic for ``current`` (TANKR and VDD share the bench's source, and only ``xftankr`` touches TANKR in ``bandpass_amp``); lvs open, ``unbuilt:bandpass:layout``
   * - R6
     - A wildcard open item such as ``bandpass:spec:*`` also covers a later drop of gain below its limit, so CI stays green on a regression.
     - hides a fault
     - The locked open-items list names each row and each planted fault one by one, and each row gives the missing figure and where.
     - the lock check of ``signoff run`` on every landing
     - covered, ``signoff/pending`` holds no wildcard row
   * - R7
     - A fixed-step Q search that stops at Q 18 reads gain 1.6 dB high, and past the oscillation point the AC peak folds back, so the search can settle on the unstable branch.
     - hides a fault
     - The search bisects on the real part of the admittance into TANK, which keeps its sign on the stable side, and a search that ends outside Q 15 to 15.5 at 900 MHz prints ``q = 0`` and nothing else.
     - ``tuned-1``, ``tuned-2`` and ``tuned-6-top`` and ``tuned-6-bottom`` in ``tests/tuned.test`` (stand-in tanks of known Q, one that cannot reach 15, and the window's edges just inside and just past)
     - covered
   * - R8
     - With IQ held at its Q 15 setting, moving the tuner to its low-capacitance end removes tuner loss, so Q rises above 80 or the tank oscillates while ``f0_high_mhz`` still passes.
     - hides a fault
     - At each tuning end the bench searches IQ again for Q 15 and runs a ring-down, and prints the end frequency only when it decays.
     - ``tuned-3`` (one end oscillates in the transient only, and that end prints no frequency), and ``tune_low``, ``tune_high`` and their mismatch rows
     - covered on the schematic
   * - R9
     - Moving 0.65 pF of pass gate by 0.4 V with 50 uA takes 5.2 ns, which leaves 14 pC of deficit and 160 mV of undershoot on 90 pF.
     - blocks a binding row
     - The driver's pull-down rises only during the step (adaptive or class-AB), and the output capacitance (150 to 250 pF) is sized from a transistor-level step at the slow, hot corner.
     - the ``undershoot`` row at every corner
     - open, ``unbuilt:ldo:schematic``
   * - R10
     - A row recorded as out of reach leaves ``signoff run`` OPEN, but ``signoff sim --schematic`` exits 1 on any unmet row, so ``make test`` would fail on every landing.
     - blocks a binding row
     - The Makefile gates a fixed list of schematic benches, a bench joins it when all its rows pass on the schematic, and a bench off the list keeps its ``schematic:`` row open.
     - the schematic stage of ``make test`` (``SCHEMATIC_BENCHES`` in the Makefile, now ``tiles:rf``)
     - covered, the amplifier and LDO benches keep their ``schematic:`` rows
   * - R10, also seen
     - The spiral model ran with its default ``l = 0`` without an ngspice error, while its comment claimed that a bench which forgets ``l`` fails.
     - hides a fault
     - The comment no longer makes that claim, and every instance of the model must set ``l``.
     - the locked spiral model
     - covered, the model's comment as locked
   * - R11
     - On a 2.5 pF tank, Q 15 leaves 0.94 mS of net conductance while the tuner's conductance moves by 2.4 mS over a 309 fF range, so one tuning end oscillates and the other falls to Q 6.
     - blocks a binding row
     - The tuner's conductance swing is bounded well below ωC/15, and IQ is trimmed again at each tuning end (R8).
     - ``tune_low``, ``tune_high`` and ``current`` at every corner
     - covered on the schematic: the hand model's tuner moves 423 fF with 1.52 mS of loss at its high-capacitance end, and IQ is searched again at each end
   * - R12
     - The LDO gate must swing 0.45 to 0.53 V into 0.45 pF, which needs 240 uA for a 1 ns response, more than the whole quiescent budget of a class-A driver.
     - blocks a binding row
     - The same as R9.
     - ``undershoot`` and ``iq`` together
     - open, ``unbuilt:ldo:schematic``
   * - R13
     - The pass gate must sit at 1.33 V (tt) or 1.52 V (ff_cold) at 0.5 mA, above what a driver referred to VOUT gives.
     - blocks a binding row
     - The same as R1.
     - ``vout_light`` at every corner
     - open, ``unbuilt:ldo:schematic``
   * - R14
     - With about 0.47 of buffer gain, a 4.1 nH spiral needs 7.6 to 8.2 mA and 5.6 nH needs 6.0 to 7.1 mA, while 12 nH needs 4.7 to 5.3 mA.
     - overruns a budget
     - The plan recommends 11 to 13 nH, splits the current again, and names noise figure at the slow, hot corner as the tightest row.
     - ``gain``, ``nf`` and ``current`` at every corner, and the sizing script's hand figures
     - covered on the schematic: 11.98 nH, 5.5 mA at ss_hot
   * - R15
     - The old step budgets added up to exactly 60 minutes, a nested Q search took about 40 s a run, and the schematic runs repeated all 147 runs.
     - overruns a budget
     - The plan keeps 10 minutes in hand, runs the schematic at the corners in CI and its mismatch samples outside CI, starts each sample's search from the typical solution, and times every step on two cores.
     - ``reports/ci-budget.md``, renewed when a step's time changes
     - covered for the steps built so far

Second review
-------------

These cases were found by reading the plan against the specification.
None was simulated, because the parts they concern are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - C1
     - After the release to 0.5 mA, VOUT overshoots 150 mV and then swings 30 mV either side of its mean for good, so the second extreme over the first is 0.20 and ``ring_light`` passes its 0.25 limit.
     - hides a fault
     - The ``step`` bench prints each ring figure only when the peak deviation of VOUT in a late window is below a stated fraction of the first extreme, and otherwise prints nothing, so the row fails.
     - ``ldo_benches.test``: a ring that turns into a lasting swing prints no ``ring_light``, while a copy of the bench with the settling check switched off reads 0.205; and ``ring_full`` and ``ring_light`` at every corner once the LDO is signed off
     - bench covered; the block's runs open, ``unbuilt:ldo:schematic``
   * - C2
     - A driver sized for 0.5 mA at ff_cold leaves about 80 uA in the pass device at no load, VOUT climbs towards VIN, and ``vout_light``, ``vout_full`` and ``iq`` still pass.
     - hides a fault
     - The driver's upper swing is sized for no load, and the ``dc`` bench prints ``iq_ua`` only when VOUT at no load lies within 1.164 to 1.236 V.
     - ``ldo_benches.test`` (no-load VOUT just inside and just past 1.164 and 1.236 V), and ``iq`` at every corner; the first schematic shows the case, with VOUT at no load at 1.243 V at tt (D3)
     - bench covered; the block open, ``unbuilt:ldo:schematic``
   * - C3
     - A flood from a block's border stops at the block's outer ring, so a device tile inside the block that lost its own ring passes, and LVS cannot show it.
     - hides a fault
     - The ring check runs on every transistor-bearing cell of a block, each flattened alone from its own border, and ``ring_deleted`` is also planted in a tile inside a block.
     - ``ringcheck-12`` (a bare tile inside a ringed block), the ``ring_deleted_inner`` fault (a tile inside ``ring_dev_nlvt_w1_f2``), and later the ring check on ``bandpass_amp`` and ``capless_ldo`` with a ``ring_deleted`` fault inside each
     - covered for tiles; open inside the blocks, ``unbuilt:bandpass:layout`` and ``unbuilt:ldo:layout``
   * - S1
     - A block's configuration whose cell has ``layout = ""`` makes ``signoff run`` judge every row on the schematic as ``ROW/schematic``, and the locked list had no rows for those items, so the configuration could not enter CI before every row was met.
     - blocks a binding row
     - The locked list holds ``NAME:spec:ROW/schematic`` for every binding row of both blocks, and CI runs ``signoff run`` on a block's configuration from the change that writes its schematic and bench. The project's list takes those rows only with the configuration.
     - ``signoff run`` on each block's configuration in ``make test``
     - covered for the amplifier, whose configuration ``make test`` runs whole; open for the LDO, ``unbuilt:ldo:schematic``


Amplifier budget
----------------

These cases were found by reviewing the amplifier's budget against the specification, with single-stage ngspice runs fed by ideal sources.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R16
     - The kit's nfet_01v8_lvt at L 0.35 um has a drain noise current of about 1.7 times 4kT gm, so a 96 um input device at 1.15 mA (gm 11.8 mS) already gives 7.1 dB at tt with a noiseless negative conductance, and the 8 dB row fails at ss_hot.
     - blocks a binding row
     - The input device is wide and in moderate inversion (1.5 to 2.0 mA, 300 to 400 um), and the sizing script takes its noise from a ``.noise`` run. It picks 88 fingers of 4 um (352 um) at 2.0 mA, the fewest with gm/ID of 14 or more, and reads 1.74 times 4kT gm.
     - ``nf`` and ``nf_mc`` at every corner, and ``hand_nf``
     - covered on the schematic: 7.16 dB at ss_hot
   * - R17
     - A half-width input device halves its mirrored current and costs 6 dB, while the noise-driven design keeps 21 to 23 dB at ss_hot, so the gain row still passes with the fault planted.
     - hides a fault
     - The design is not weakened. The gain entry stays, and two more entries of the same patch must fail ``nf`` (the input's share of F - 1 doubles) and ``hand_gain`` (the hand gain is then twice the simulated one).
     - the faults check: ``cascode_half_width_nf`` and ``cascode_half_width_hand`` are caught by their rows. ``cascode_half_width`` was caught on the first layout only because the VTUNE search at ff_cold ended outside its window on the layout built with the narrower device, so that run printed ``q = 0`` and no gain. With the mid search's bracket mended (X12) that search settled, and the entry survived with 19.0 dB at ss_hot. On the recentred layout (R37) it is caught again for the same kind of reason: at tt_rc_high the mid search on the layout built with the narrower device ends after its 12 sweeps at Q 15.53 and 900.53 MHz, just outside its band of 15 to 15.5, so that run prints ``q = 0`` and no gain, while every other corner gives 19.0 to 23.0 dB (19.04 dB at ss_hot), all above 14 dB (the faults check of the clean-clone run of c5c0953)
     - covered for ``nf`` and ``hand_gain``; the gain entry is caught only through the search's miss at tt_rc_high, not by the gain row, so signoff's faults check no longer lets it stand open and ``signoff/pending`` drops its row
   * - R18
     - A Q cell of 1.0 to 1.5 mA cannot cancel the 3.66 mS that Q 15 needs at ss_hot once the tuner's loss is added, so the IQ search ends outside its window at the high-capacitance end.
     - blocks a binding row
     - The budget gives the Q cell 1.6 to 1.9 mA and lets the IQ search reach about 2 mA, and takes the current from the buffer. The built cell reaches Q 15 with a tail of about 1.8 mA at tt and 2.2 mA at ss_hot (IQ times 8), and the search reaches 4.1 mA.
     - ``q``, ``tune_low`` and ``tune_high`` at ss_hot and in the mismatch rows
     - covered on the schematic
   * - R19
     - The kit's MIM corners move the tank's MIM by +13.6 % and -12.7 %, about 4 % of f0 either way, three times what the CI corners need, and a tuner wide enough for that loses more than the Q cell has left at ss with the MIM low.
     - blocks a binding row
     - The sizing script gives the feedback MIM the fewest units that move f0 by 4 % either way in its hand model (two units, 4.5 %), and checks that the Q cell at ss_hot, at the top of the IQ search, covers the loss at the high-capacitance end with the MIM 12.7 % low (8.32 mS against 5.21 mS). On the schematic the range is 863 to 945 MHz at tt and 879 to 945 MHz at ss_hot, so ss_hot with the MIM low may still miss 900 MHz. The crossings run outside CI is not built yet, and a miss there will stand as a listed row.
     - the crossings run outside CI
     - open, ``unbuilt:bandpass:crossings``

Amplifier on the schematic
--------------------------

These cases were found while the amplifier was sized and its schematic and ``tuned`` bench were built, with bench runs at the three corners and the stand-in tests of ``tests/tuned.test``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - B1
     - The Q cell's tail was a mirror tile of ratio 8, whose input diode's channel noise reaches the tail multiplied by 8. It was a third of the output noise, and the noise figure read 8.76 dB at ss_hot.
     - blocks a binding row
     - The tail is now a device tile whose gate is fed from a diode tile on IQ through a four-unit resistor tile, with a filler on the gate node, so the diode's noise is filtered long before 900 MHz. This departs from the plan's mirror tile, and the IQ search trims out the diode and tail's mismatch. The noise figure fell to 7.78 dB, then to 7.16 dB with the input at 2.0 mA.
     - ``nf`` at ss_hot, and ``nf_mc``
     - covered on the schematic
   * - B2
     - With a 1 kOhm load and a follower whose tail is two 64 um mirror outputs, the tuner lagged by 28 degrees at 900 MHz and loaded the tank with 3.7 mS at its high-capacitance end.
     - blocks a binding row
     - The load is 12 units in parallel (516 Ohm) and the follower is 64 um at about 0.55 mA. With the two feedback MIM units that the crossings ask for (R19), the hand model's tuner moves 423 fF, with 0.46 mS of loss at VTUNE 0.4 V and 1.52 mS at 0.8 V.
     - ``tune_low`` at every corner and ``tune_low_mc``
     - covered on the schematic
   * - B3
     - The tuner's common-source device is nearly off below a VTUNE of 0.45 V, so the capacitance at mid tuning lies near the low end of the range. With 900 MHz placed at mid tuning, ss_hot could not reach 900 MHz and printed ``q = 0``.
     - blocks a binding row
     - The sizing script places 900 MHz at the centre of the tuning range in capacitance, from its hand figures at both ends and at mid tuning, and the hand f0 at mid tuning is then 909 MHz.
     - ``tune_low`` and ``tune_high`` at every corner
     - covered on the schematic
   * - B4
     - The common-gate device's gate sits at VDD, above TANK, so it takes about 2.5 times the follower's share of the tail. A hand model with an even split put the cell's conductance 22 % above an AC run of the cell.
     - none
     - The sizing script runs one finger of each device at the cell's bias, with an ideal tail, and takes the cell's admittance from its AC point.
     - ``hand_q`` at tt
     - covered
   * - B5
     - The bench's q is f dB/df / 2G of the admittance into TANK, while the ring-down sees the tank's poles. With the spiral's series R the two differ by about 1 - R^2 C / L, so q 15.25 goes with a ring-down Q near 17.
     - none
     - No fix. The bench prints ``ring_q`` beside ``q`` as the second simulation, and the difference is the one that the series R gives.
     - ``tuned-5-deep`` (the reference stand-in's ring at Q 15.25)
     - covered
   * - B6
     - The ring-down took the largest sample in each window, which can sit on the window's edge on the flank of a peak outside it, so ratios below about 0.25 read up to 7 % low.
     - none
     - The bench finds each peak again within a quarter period of its pick and scales the ratio to ten periods.
     - ``tuned-5`` and ``tuned-5-deep``
     - covered
   * - B7
     - ngspice reads a hand value with trailing letters (``0.45x``) as 0.45 without an error.
     - none
     - No fix in the bench. Such a value is caught by its ``hand_*`` row, which then reads far past 30 %, and a missing file or a value of letters stops the run.
     - ``tuned-8`` and ``tuned-8-unit``
     - covered
   * - B8
     - ``$&`` substitution in ngspice rounds a vector to six significant figures, so the AC points around f0 at a tuning end are placed to the nearest kHz, which moves q there by up to 0.1 %.
     - none
     - No fix. The q window at the ends is 15 to 15.5, and 0.1 % is well inside it.
     - ``tuned-1-ends``
     - covered
   * - B9
     - The tuner's follower also carries the current that TANK drives through the feedback MIM, so its output resistance in series with that MIM loads the tank even with the common-source device off. A hand model without it put the tuner's loss at 0.02 mS at VTUNE 0.4 V, against 0.57 mS in an AC run of the schematic, and the hand IQ 32 % under the simulated one.
     - none
     - The hand model takes the follower's output node with both drives, from the common-source stage and through the MIM. It now reads 0.46 mS at 0.4 V and 1.52 mS at 0.8 V, about 0.1 mS under the AC run at each point.
     - ``hand_q`` at tt
     - covered
   * - B10
     - At ss_hot the first buffer follower has 0.14 V across it against a saturation voltage of 0.15 V, because its gate sits on TANK, close to VDD.
     - none
     - The first follower is now an nfet_01v8_lvt with its source near 0.47 V at tt (R25), so it has about 0.6 V across it at ss_hot. In a probe of the schematic at tt, the gain from TANK to B1 stays within 0.03 dB up to -50 dBm of input, where TANK has compressed by 1.4 dB, so the follower does not limit ``iip3`` (I3).
     - ``gain`` at ss_hot and at ``ff_hot_low``, and the probe of I3
     - covered

Ring check
----------

These cases were found while the ring check was written, each with a layout in ``tests/cases/ringcheck/`` or a tile built by the test.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - K1
     - Two ring pieces that meet only at a corner are not joined in Magic, yet a flood that moves to four neighbours cannot pass between them and calls the ring closed.
     - hides a fault
     - The flood moves to all eight neighbours of a grid cell.
     - ``ringcheck-3``
     - covered
   * - K2
     - A ring strapped to VSS and also to a signal port (D) passes a check that asks only whether the ring reaches ground.
     - hides a fault
     - A ring net that carries a label of any other net fails, naming that net.
     - ``ringcheck-6`` and ``ringcheck-14``
     - covered
   * - K3
     - In a saved Magic layout a contact takes its area out of both planes that it joins, so p+ tap read without its contacts has a hole at every contact, and a layer's area differs from Magic's flattening wherever a via lands on another contact.
     - fails a good layout
     - The tap contacts are ring material and join tap to li. The check's flattening is compared with Magic's ``flatten`` as the union of all layers on each plane, by area and by the area of the union of both.
     - ``ringcheck-16`` and ``ringcheck-17``
     - covered
   * - K4
     - The inner ring of ``ring_dev_nlvt_w1_f2`` is joined to the outer VSS only through the substrate, so a check that wants the top cell's VSS label on every ring would refuse it.
     - fails a good layout
     - A VSS label of a subcell counts as ground, because the substrate joins the two rings as the schematic joins the two VSS ports. A ring that reaches no VSS label at any level still fails.
     - ``ringcheck-13`` and ``ringcheck-16``
     - covered

Pair and mirror
---------------

These cases were found while the pair and mirror tiles were drawn and sized, with the mismatch probe of ``reports/matching-probe.md`` and the sign-off run recorded in ``reports/ci-budget.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - P1
     - Neighbouring fingers share their diffusion columns, so a pair interleaved finger by finger (A B B A) puts a drain column between an A and a B finger and shorts DA to DB.
     - blocks a binding row
     - The pair and the mirror are built of two-finger groups (source, gate, shared drain, gate, source), and the ABBA order and the common-centroid order place whole groups. A pair therefore has a multiple of 4 fingers a side.
     - lvs of every pair and mirror case, and the order tests of ``match.test``
     - covered
   * - P2
     - At L = 0.35 um a 1:1 nfet_01v8_lvt mirror of 8 + 8 fingers of 4 um has an output error of 1.7 % sigma at 500 uA and 0.77 % at 2 mA, so ``mirror_error_mc`` (3 % at mean plus and minus 3 sigma) holds only near 2 mA.
     - blocks a binding row
     - The mirror takes group leaves at L = 0.5 and 4 um as well, and the reference mirror case is ``mirror_nlvt_w4_f4_r1_l4`` at 100 uA. This departs from the plan's single length of 0.35 um for the lvt devices, for mirrors only.
     - ``mirror_error`` and ``mirror_error_mc`` of ``signoff run signoff/tiles.toml``
     - covered, -1.04 to 0.90 % in the run recorded in ``reports/ci-budget.md``
   * - P3
     - A source column between two conducting fingers carries both their currents, but one beside a dummy carries one, so the groups at the ends of the order see less source drop. In a 1:1 mirror (I O O I) that is the input, and the output current reads low.
     - none
     - No fix. A centre dummy or an order that is not a palindrome would cost more than the error, which is -0.14 to -0.21 % on the reference case against the 2 % bound.
     - ``mirror_error`` at every corner
     - covered
   * - P4
     - The groups abut on shared columns, so there is no group-to-group space to cut, and the ``pair_spacing_cut`` fault that moves one group by one grid step trips the contact rule ct.1_b (merged contact cuts) rather than a spacing rule.
     - none
     - No fix, because the fault still fails drc on the pair case alone, which is what it must show.
     - the ``pair_spacing_cut`` fault (``fails = "drc:pair_nlvt_w1_f4"``)
     - covered

Passive tiles and the datasheet
-------------------------------

These cases were found while the MIM array, the bypass filler, the res_xhigh_po string and the tile datasheet were built, with the cross-checks of ``capacitance.test`` and ``rescheck.test``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - T1
     - The res_xhigh_po model has a third terminal, the substrate under the body. The resistor tile has only A and B, so its netlist puts that terminal on a net of the tile's own (VSUBS), which floats in a schematic simulation and is a separate net for each tile, while the layout of a block has one substrate tied to VSS.
     - blocks a binding row
     - ``hoya::resistor -substrate port`` brings the substrate out as a third port, VSUBS, the name Magic gives the substrate, and ``bandpass_amp`` ties it to VSS on every resistor tile. The tile cases keep the two-port form.
     - ``resistor.test`` (the port list of both forms), and later lvs of ``bandpass_amp`` and ``capless_ldo``
     - covered on the amplifier's schematic; lvs open, ``unbuilt:bandpass:layout`` and ``unbuilt:ldo:schematic``
   * - T2
     - The filler's MOS capacitor has the substrate as its lower plate, so its ring is on VN, not on a VSS port, and the ring check with VSS alone refuses every filler.
     - fails a good layout
     - The ring check takes several ground names, and ``make ringcheck`` gives VSS and VN. A ring that carries both names fails.
     - ``ringcheck-19``, and ``make ringcheck`` on the filler cases
     - covered
   * - T3
     - The MIM arrays and resistor strings hold no transistor, so the ring check, which fails a layout with no transistor layer, would fail them.
     - fails a good layout
     - ``make ringcheck`` leaves out the ``mim_*`` and ``res_*`` cases by name, and the check itself still fails any layout without a transistor.
     - ``ringcheck-8`` and the Makefile's ``RING_CELLS``
     - covered
   * - T4
     - The extracted ``mim_r3_c3`` reads 5.5 % above the hand figure from the drawn area, because extraction adds the capacitance of the top-plate edges to the metal3 around them, which the kit's model may already hold in its edge growth.
     - none
     - No fix. It is inside the 10 % of the cross-check, and the filler, whose wiring is tighter, reads 0.8 % above.
     - ``capacitance.test``
     - covered
   * - T5
     - Magic 8.3 stops extracting res_xhigh_po as a device in a process that has already written GDS or run its full rules, which every hoya call does, so an extraction inside the test suite misses the resistors.
     - fails a good layout
     - ``resistor.test`` extracts in a Magic process of its own. The sign-off extraction runs in its own process and is not touched.
     - ``resistor.test``
     - covered
   * - T6
     - A datasheet written apart from the sign-off run drifts from the figures that the run gives.
     - hides a fault
     - ``doc/tiles.md`` is generated by ``doc/tiles.tcl`` from the report, and ``make test`` fails when the committed file is not the one that its own run makes.
     - ``datasheet.test`` and the ``datasheet-check`` step of ``make test``
     - covered

Layout plan and the extracted tiles
-----------------------------------

These cases were found by reviewing the block assembly and the amplifier's layout plan against the specification, with the schematic run at the crossing corners, and by a probe that extracted each of the amplifier's tiles alone and put them in the schematic without wiring.
The view of that probe is now ``make bandpass-tiles``, and the figures of R26 and R27 below come from the runs recorded in ``reports/tuned-speed.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R20
     - The kit's MIM corners move every MIM on TANK by +13.6 % and -12.7 %, about 0.5 pF against a tuning span of 0.38 pF at tt and 0.29 pF at ss_hot, so with the passives high or low one end of the range misses 900 MHz and the bench prints ``q = 0``.
     - blocks a binding row
     - The tank's fixed capacitance is now MOS fingers, so the MIM corners move only the tuner's MIM. The sizing reads the tuner from AC runs of its tiles at tt, ss_hot and ff_cold, with what the tiles' view adds on TANK and an allowance of 100 fF and 1 Ohm, and prints the shortfall at the MIM corners. Six of the eight crossings are met on the schematic, and the three that missed before and are met now are corners of ``signoff/bandpass.toml``. tt_rc_low and ss_hot_rc_low stay out of reach, because the tuner's range holds the view's 234 fF and the allowance but not the MIM corners as well (``reports/bandpass-crossings.md``).
     - the crossing run and the corners ``ff_hot_low``, ``tt_rc_high`` and ``ss_hot_rc_high``
     - open, ``unbuilt:bandpass:crossings``
   * - R21
     - Each ohm in series with the tank costs about 0.17 mS, which the Q search pays in IQ and current, so a single via cut or a thin TANK route fails ``hand_q`` and ``current``.
     - blocks a binding row
     - ``hoya::block`` draws a via stack or via array over the whole overlap of every junction, TANK runs on a 4 um metal5 spine with metal3 strips over the drain buses, and the tuner MIMs take one via4 array per unit. With RC extraction at ss_hot (one run, ``doc/bandpass.md``) IQ rose from 76 to 90 uA and ``current`` read 5.25 mA, within its 6 mA.
     - ``hand_q``, ``current`` and ``current_mc`` after extraction (capacitance only in CI), and the RC run at ss_hot
     - open, ``unbuilt:bandpass:layout``: the RC sign-off does not fit CI yet (X6)
   * - R22
     - In a block, LVS-clean metal puts the labels of tile ports that the schematic ties to ground on the ring, and the ring check fails it as joined to another net.
     - fails a good layout
     - With ``-netlist``, the check names each tile's labels in a block by the net that the block's instance line gives that port, accepts ground, and keeps the rule for every other net. ``make ringcheck`` checks ``bandpass_amp`` that way, and the block fault gives one input instance a ringless copy of its tile.
     - ``ringcheck.test`` and the fault ``ring_deleted_block``
     - covered
   * - R23
     - Once the layout exists, ``signoff run`` judges only the extracted rows, so a mismatch row met after extraction could hide one missed on the schematic.
     - hides a fault
     - ``make schematic`` runs the amplifier's ``tuned`` bench on the schematic, gated, at every corner and over its 30 samples, from the change that adds the layout.
     - the schematic step of ``make test``
     - covered
   * - R24
     - A ``tank_short`` strap on metal that no TANKR shape touches extracts as a floating piece and leaves LVS clean.
     - hides a fault
     - TANK and TANKR are both metal5 pins on the upper edge, and the patch draws the strap on metal5 between them. The fault's entry asks for "TANK and TANKR" in the LVS report, which says "the ports TANK and TANKR are shorted".
     - the fault ``tank_short``
     - covered
   * - R25
     - At ff, 85 C and 1.14 V the first buffer follower runs in triode and the gain falls to 13.86 dB.
     - blocks a binding row
     - The first follower is now an nfet_01v8_lvt, whose threshold keeps its source about 0.6 V below TANK. By hand it has 0.674 V across it against 0.106 V at that crossing, and the sizing stops naming the follower when either has less than its saturation voltage plus 50 mV. The crossing reads 25.93 dB on the schematic.
     - the corner ``ff_hot_low`` and ``size.test``
     - covered
   * - R26
     - The tiles' own parasitics add 0.23 to 0.28 pF on TANK at ss_hot and move f0 out of the tuning range at every CI corner. With the inductance lowered to 10.75 nH to recentre, the view reads 23.03 dB, 6.63 dB NF and 5.44 mA at tt, and at ss_hot 21.03 dB, 8.06 dB NF against the 8 dB row, and 5.91 mA.
     - blocks a binding row
     - ``make bandpass-parasitics`` writes what the view adds on TANK into ``blocks/bandpass/tank_parasitics.tcl``, and the sizing takes it out of the tank's fixed capacitance at 12.0 nH. The view with the wiring allowance meets every binding row at tt, ss_hot and ff_cold, with 7.30 dB NF at ss_hot.
     - the crossing run, and every extracted row once the layout exists
     - covered
   * - R27
     - A ``tuned`` run of the bisection bench on the tiles' view took 6 min 1 s of one core at tt, so the corners and 30 samples would need hours.
     - overruns a budget
     - The bench reads f0, Q and their slopes from one sweep per bias point, solves VTUNE and IQ by Newton and Broyden steps with a fixed count, runs its rings with a two-cycle lead-in at 35 ps (mid, ten cycles) and 100 ps (ends, five cycles), and uses the KLU solver. A run takes 25.7 s at tt and 28.8 s at ss_hot on the view, and every figure on the schematic moves by less than its tolerance.
     - ``tuned.test`` and ``reports/tuned-speed.md``
     - covered
   * - R28
     - On the tiles' view at 10.75 nH and ss_hot, the noise figure read 8.06 dB. The input device gave 55 % of the noise factor's excess and the Q cell 26 %, and the 5 pF DC block passed only 0.82 of the source's EMF to the gate.
     - blocks a binding row
     - The DC block is at least 20 times the input gate's capacitance (8 by 12 units, 16.1 pF against 781 fF), with its bottom plate on IN, and the hand gain counts its divider. The parasitic capacitance comes out of the tank's fixed capacitance, and the inductance stays at 12.0 nH. The view now reads 7.30 dB at ss_hot, with the split in ``reports/bandpass-crossings.md``.
     - ``nf`` at ss_hot on the schematic, the crossing run on the view, and ``hand_gain`` at tt
     - covered
   * - R29
     - A MOS capacitor on TANK built from the filler's 2 um units would read a Q near 364 in the kit's models and near 12 by hand, because neither the models nor the extraction carry its channel resistance.
     - hides a fault
     - The tank's fixed capacitance is the ``bp_tcap`` device tile (nfet_01v8_lvt, W 4 um, L 0.35 um, two instances of 45 fingers, gate on TANK), and the sizing prints its channel Q by hand (324, from 1 / (12 gds) of channel against 11.8 fF a finger). The fillers stay on the supply and bias nodes.
     - the sizing's printed channel Q, and ``size.test``
     - covered
   * - R30
     - With the noise mended, the supply current at ss_hot came to 6.15 mA on the view, because IQ counts in the supply and the tuner's loss is largest near its high-capacitance end.
     - blocks a binding row
     - The Q cell's tail is 24 times IQ (a one-finger diode and a 24-finger tail), and the buffer's tails are 182 uA each on a mirror of their own. The schematic must reach 900 MHz 330 fF of tank capacitance away from the view, so it sits near the tuner's high-capacitance end and draws 5.83 mA at ss_hot, against 4.82 mA on the view.
     - ``current`` at ss_hot and at the kept corners, and the crossing run
     - covered

Amplifier at the crossings
--------------------------

These cases were found while the tuner, the tank and the buffer were sized for the crossings, with AC runs of the tuner's tiles and ``tuned`` runs at every crossing on the schematic and on the tiles' view, as recorded in ``reports/bandpass-crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - X1
     - The device tile's netlist gave no drain and source diffusion, so the view added the drains' junction capacitance on TANK as if it were wiring: 297 fF at the low-capacitance end, about 60 fF of it junctions.
     - blocks a binding row
     - The netlist writer gives every finger the diffusion of an inner finger (AD = AS = (pitch - length) W / 2), which LVS ignores. The view now adds 234 fF there.
     - ``device.test``, ``netlist.test`` and ``blocks/bandpass/tank_parasitics.tcl``
     - covered
   * - X2
     - Every device run of the sizing through a ``.lib`` line of ``sky130.lib.spice`` took 3.3 s against 0.15 s, because ngspice reads the files of every section, and a sizing would have taken minutes, once for each of the three fault builds too.
     - overruns a budget
     - The sizing takes the lines of the process's section from the library and includes its files, and stops when the section is missing or an include is absent.
     - ``size.test``
     - covered
   * - X3
     - The MOS capacitance on TANK moves by -2.0 % at ss_hot and +1.8 % at ff_cold against tt (about 20 fF either way), so a range sized at one corner left the view's low-capacitance end below 900 MHz at ff_cold.
     - blocks a binding row
     - The sizing takes each end of the range at its worst of tt, ss_hot and ff_cold, with the MOS capacitance's move at each.
     - ``tune_high`` at ff_cold on the view, and ``size.test``
     - covered
   * - X4
     - The hand model reads the tuner's range about 45 fF short of the bench at the schematic's high-capacitance end at ss_hot and about 35 fF long at the view's low-capacitance end at ff_cold, so its centre left the view outside the range.
     - blocks a binding row
     - The sizing moves its centre 32 fF toward the view's side, a figure read from those runs. The schematic then keeps 2.2 MHz on ``tune_low`` at ss_hot and the view 1.1 MHz on ``tune_high`` at ff_cold. A change to the tuner or the tiles must be followed by a crossing run, since the figure does not follow the design.
     - ``tune_low`` and ``tune_high`` at every corner, and the crossing run
     - covered
   * - X5
     - The tuner's loss grows by about 3 uS for each femtofarad of range (a loop phase lag near 27 degrees), so three feedback MIM units lose 2.72 mS at ss_hot and the Q cell cannot set Q 15.25, and a larger common-source stage gains no range, because its load runs out of headroom near 0.8 V.
     - blocks a binding row
     - None in this change. tt_rc_low and ss_hot_rc_low stay out of reach with their figures after three recorded attempts. A tuner with less phase lag, or less capacitance on TANK from the layout, would widen the range.
     - the crossing run
     - open, ``unbuilt:bandpass:crossings``

   * - X6
     - Magic's RC extraction of ``bandpass_amp`` gives 100,173 resistors, 88,139 of them on VSS, where the rings' tap pieces and contacts make a fine mesh, and a ``tuned`` run takes 208 s at ss_hot against the plan's budget of 40 s, so 36 runs and three fault rebuilds would not fit CI's 60 minutes
     - overruns a budget
     - CI judges the samples and faults after extraction of capacitance only, and ``make rc`` runs the RC netlist at the six kept corners (R31, R33). The report "RC extraction of the amplifier" records three attempts at the 40 s budget, which is a budget of the plan and not a limit of the specification.
     - ``make rc`` and the report's timed runs
     - open, ``unbuilt:bandpass:layout``
   * - X7
     - A via4 array over a MIM's top plate that crosses the gap between two units leaves a via4 sliver 0.58 um wide over the gap, which Magic's rules refuse once flattened
     - fails a good layout
     - The layout reaches the tuner MIMs' top plates through one metal5 stub into each unit from a strap over the upper dummy row, so each via4 array lies inside one unit's contact.
     - ``drc`` on ``bandpass_amp``
     - covered
   * - X8
     - Metal2 straps from the drain bus of one row and the source bus of the row above to their rings met at the rows' shared edge and formed metal2 wider than 3 um, which needs 0.28 um to the drain fingers
     - fails a good layout
     - The straps stop 0.1 um short of the tile's edge, and keep clear of a resistor bus that lies on the row's edge.
     - ``drc`` on ``bandpass_amp``
     - covered
   * - X9
     - ``hoya::block`` refused shorts only where two shapes overlapped, so shapes of two nets that only touch edge to edge passed and shorted on extraction, and a gap at the end of a nested group was dropped
     - hides a fault
     - Shorts are now refused where two shapes of different nets touch, and a trailing gap counts. Six cases of ``block.test`` stay listed misses (``knownBug``): errors that do not start with ``hoya::block``, a garbled tile layout taken as a tile with no ports, and a tile rebuilt after a block used it.
     - ``block.test``
     - partly covered; the six misses are open

Amplifier on its RC netlist
---------------------------

These cases were found by running the ``tuned`` bench on signoff's RC netlist of the block and on copies of it with the resistors of chosen nets removed (``reports/short_nets.tcl``), as recorded in the report "RC extraction of the amplifier", and by reading the block's resistance from each pin on Magic's own RC network.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R31
     - The capacitance-only sign-off met every row while the RC netlist printed ``q = 0`` at tt_rc_high, with the range's high end at 898.0 MHz, because wire resistance on TANK and VDD costs 8.9 MHz of it there.
     - blocks a binding row
     - ``make rc`` runs ``signoff sim signoff/bandpass_rc.toml tuned --samples 0`` at all six kept corners in CI, and VDD was rerouted (R37). On the RC netlist of the landed layout, ``make rc`` in the clean-clone run of d49591e printed ``q`` 15.24 and ``f0_high_mhz`` 900.3 at tt_rc_high.
     - ``make rc`` in CI, and the diagnosis tables of the report
     - covered at the six kept corners since the recentring (R37): ``make rc`` gates the ``tuned`` bench there
   * - R33
     - signoff's RC netlist holds about 100,000 resistors and a ``tuned`` run on it takes 2 to 5 minutes of one core, so 36 runs and the faults do not fit CI on two cores.
     - overruns a budget
     - CI runs the six kept corners with ``signoff sim`` and leaves the samples and faults after RC extraction open. signoff's netlist is never pruned or edited; the diagnosis copies are not signed off.
     - ``reports/ci-budget.md``
     - open, ``unbuilt:bandpass:layout``
   * - R34
     - Three attempts against the plan's 40 s budget were read as a row out of reach, which left the specification's "after Magic RC extraction" unjudged.
     - hides a fault
     - The open-items row no longer calls the RC sign-off out of reach, and the RC runs are held in CI.
     - the open-items list that CI prints
     - covered
   * - R35
     - The MOS tank capacitor's drain, source and body reach the tank's AC ground through VSS, in series with the tank, and on the first layout that return cost 10 uA of IQ and 0.43 mA of supply at ss_hot.
     - blocks a binding row
     - A metal3 strap joins both capacitors' source straps and three 3 um metal4 trunks take the return to the input row's VSS plate at the pin. On the RC netlist of the landed layout the VSS network now costs 5 uA and 0.20 mA there (the report's diagnosis runs).
     - ``current`` on the RC netlist in ``make rc``, and the report's diagnosis
     - covered
   * - R36
     - ``signoff sim`` exits 1 on any missed row and does not read the open-items list, so a bench with a miss on the RC netlist cannot stand open in a gated list, and a run with ``--schematic`` would not judge the layout.
     - hides a fault
     - ``make rc`` has its own list: a gated bench fails on any miss, a printed bench only on a failed run, and every run must end on a line that names extracted netlists. ``bin/samecorners`` checks that the RC configuration keeps the corners of ``signoff/bandpass.toml``.
     - ``make rc``, ``corners.test`` and ``rcruns.test``
     - covered
   * - X10
     - A spine of TANK twice as wide and a wider VDD route over the common-gate device's drains cut the pins' resistance to the tiles to a third, yet added 21 fF on TANK and lowered the range's high end by 5 MHz before any resistance (layout L1 of the report).
     - none
     - The landed layout keeps the first layout's TANK routes and widens only VDD and the VSS return, which add 2.6 fF.
     - the report's table of layouts
     - covered
   * - X11
     - After the rerouting, the resistance of TANK still costs 5.2 MHz of the range's high end at tt_rc_high, and a layout that cut the wiring's share of it to about a third gave back only 1.2 MHz (layout L1 of the report). Extracted alone, each tank capacitor tile (45 fingers of 4 um, 564 fF) reads Q 34 at 900 MHz, a series resistance of 9.2 ohm from about 360 ohm of poly contacts and gate bus a finger, so the two add about 190 uS of loss on TANK that the schematic (Q 1926) and the capacitance-only netlist do not show.
     - blocks a binding row
     - The recentring (R37) feeds the first tank capacitor at both ends of its gate bus, which takes 39 uS off the layout's conductance on TANK at mid tuning at ss_hot (0.609 mS in the load file, read from signoff's RC netlist of 0333be0, against 0.648 mS read the same way from that of f132364); feeding the second tile's far end as well took 48 uS off but its via stack and strap cost 1.2 MHz of the range's high end at tt_rc_high. Splitting the capacitance into four tiles of fingers of 2 um in two rows took off about 0.13 mS but added about 60 fF on TANK, and was not kept (the report "RC extraction of the amplifier"). The sizing's hand figure of channel Q (324) leaves this resistance out, and the layout's load file counts it.
     - the report's probe of the tank capacitor tile, and the load file's conductance
     - covered as far as the range needs it; the tiles still read Q 34 each
   * - X12
     - f0 moves with IQ, and a sweep with Q far from its aim that lands just below 900 MHz at the low-capacitance edge bounded VTUNE there, so the mid search stayed between 0.4 and 0.403 V and printed ``q = 0`` although the setting lay at 0.425 V (first layout's RC netlist with VSS shorted, at ss_hot_rc_high).
     - fails a good layout
     - Only a sweep with qaim/Q - 1 within 0.3 may bound VTUNE, a bracketed search falls back on Illinois regula falsi, and the search takes 12 sweeps. The same copy then settles at 900.02 MHz. A stand-in whose capacitance moves 1.7 times as much with IQ still misses, because its stray sweep reads Q 19.5, inside the band; the weakness turns a reachable setting into a miss, never into a pass.
     - ``tuned-16-knee`` and ``tuned-16-stale``
     - narrowed; the stronger stand-in is not a case yet
   * - X13
     - On the RC netlist at ss_hot_rc_high the high-capacitance end does not reach Q 15 within the IQ search's span (Q 12.75 at 284.5 uA on the first layout, 14.93 on the landed layout with sixteen sweeps), because the tuner's loss is largest there and wire resistance adds to it, so ``tune_low`` has no figure.
     - blocks a binding row
     - The loss on TANK was cut by feeding the first tank capacitor at both ends (X11); on the recentred layout the end reaches Q 15 at ss_hot_rc_high and prints ``f0_low_mhz`` 824.8 MHz (``make rc`` in the clean-clone run of c5c0953).
     - ``make rc``, gated
     - covered
   * - R32
     - The sizing counted the tiles' view and an allowance of 100 fF and 1 ohm on TANK, not the block's own load, so its range at ss_hot lay 10 to 14 MHz below the block's.
     - blocks a binding row
     - ``make bandpass-load`` runs the schematic and signoff's RC netlist of the layout at ss_hot, with the spiral and the bench's sources, at the sizing's three VTUNE settings, each end at the IQ and frequency where the sizing predicts the RC netlist's end, and writes the difference of their admittance at TANK into ``blocks/bandpass/tank_load.tcl``, naming the run. The sizing reads it in place of the view and the allowance, and predicts the range at ss_hot from AC runs of its own schematic with that load added through a large capacitor, so that the operating point stays. The load grows with IQ (at VTUNE 0.8 V, 248 fF and 0.80 mS at 71 uA against 271 fF and 1.10 mS at 250 uA), so a load read at the start IQ put the predicted low end 5 MHz high. The sizing reads each end on straight lines in 1/Q, which follows the tank's net conductance through zero; read in Q, an end whose conductance passed zero between two IQ steps was missed, and the low-capacitance end's IQ came out 4.5 uA low. The load's high-pass is 1 nF and 100 MOhm, since one of a farad moved the predicted frequency by 0.8 MHz through the matrix's conditioning. Predicted at ss_hot: 897.4 to 997.7 MHz on the schematic, 841.1 to 913.8 MHz on the RC netlist; ``make schematic`` and ``make rc`` in the clean-clone run of c5c0953 read 897.4 to 997.7 MHz and 841.2 to 913.5 MHz.
     - ``size-3-load``, ``size-3-load-plan``, ``size-3-load-at``, ``size-3-at-q``, ``size-3-predict`` (a stand-in tank against a hand figure, with a load of either sign), ``size-3-predict-short``, ``parasitics-1`` to ``parasitics-3``, and the RC run at ss_hot in ``make rc``
     - covered
   * - R37
     - At ss_hot the schematic's high-capacitance end lay 2.2 MHz below 900 MHz and the RC netlist's low-capacitance end at tt_rc_high only 0.3 MHz above it, so no recentring could leave 2 MHz inside both.
     - blocks a binding row
     - The tuner's low-capacitance end moves from VTUNE 0.4 V to 0.2 V, where its loss is least: the common-source device is nearly off there and the capacitance still falls, which raised the RC netlist's high end at tt_rc_high by about 2.6 MHz. Feeding the first tank capacitor at both ends cut the loss on TANK (X11), and the sizing centres on the layout's own load (R32). Three other levers were tried and not kept (the report "RC extraction of the amplifier"): a wider VTUNE top (0.85 V, where the tuner's capacitance falls again), a Q cell of 52 fingers (its capacitance cost 2.6 MHz of the RC netlist's high end at tt_rc_high), and eight coupling units. In the clean-clone run of c5c0953, the schematic's ``f0_low_mhz`` is at most 897.4 MHz (ss_hot) and the RC netlist's ``f0_high_mhz`` at least 902.9 MHz (tt_rc_high) over the six kept corners, and the RC netlist's 30 samples at tt, a recorded run, meet every row.
     - ``make schematic`` and ``make rc`` in CI, both gated
     - covered
   * - X14
     - The VTUNE search of the faulted layout of ``cascode_half_width`` at tt_rc_high ends after 12 sweeps at Q 15.53, 0.03 past its band, and prints ``q = 0``, so the fault is caught through the search and not through the gain row (R17).
     - hides a fault
     - None in this change; the entry's catch is named in R17, and ``cascode_half_width_nf`` and ``cascode_half_width_hand`` catch the fault by their own rows.
     - the faults check
     - open weakness of the bench, recorded here

Two-tone bench
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - I1
     - The even bins next to the tones are the skirt of the tones' envelope, which settles with about 150 ns, and they grow with the products. With 65 ns of settling (twelve tank time constants), the products stood only about 20 dB above them on the extracted netlist at ss_hot, and on the schematic at tt_rc_high they stand 19.7 dB above them even after thirty.
     - none
     - The bench settles for thirty tank time constants (162 ns), which gives 23.1 to 26.6 dB of margin on the extracted netlist at the six corners. The schematic's tt_rc_high still prints no ``iip3_dbm``, so ``make schematic`` does not run the bench. A longer settle would cost about 20 % of the run for each 4 dB.
     - ``twotone-4-limits`` and the extracted run at six corners in ``signoff run``
     - open weakness of the bench, recorded here
   * - I2
     - With the tones 20 MHz apart, the tank passes the products at about -3 dB and the tones at -0.5 dB, so the bench reads IIP3 about 2 dB higher than tones 4 MHz apart would (-39.20 against -41.49 dBm at ss_hot on the extracted netlist).
     - none
     - No fix. The 4 MHz spacing needs a 500 ns window and about twice the time of a run. The row is a stretch row and misses by more than 20 dB either way.
     - the 4 MHz run in the bandpass guide, Two-tone bench
     - recorded
   * - I3
     - The stretch row ``iip3`` (at least -15 dBm) misses at every corner, with -39 to -42 dBm. TANK compresses first, through the Q cell's follower, which runs at 39 mV of overdrive because the spiral's series resistance puts TANK 76 mV below VDD; the Q enhancement turns a small loss of the cell's negative conductance into a large loss of gain.
     - none
     - None in this release. Two levers are untried: a Q cell whose common-gate device's gate sits at TANK's DC level rather than on VDD, so that the pair is balanced, and a tank of higher inherent Q, so that less enhancement is needed. Either moves the tuning range and the noise, which the binding rows hold.
     - ``iip3`` at every corner in ``signoff run``, printed
     - open, stretch row

Using the amplifier
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - U1
     - A setting held while the die cools, or IQ at its setting during power-up, makes the tank oscillate, and a strong input at f0 drives TANK above its devices' rating.
     - none
     - The bandpass guide states each.
     - none
     - recorded

LDO on the schematic, first sizing
----------------------------------

These rows come from the first sizing of the LDO (``make ldo``) and one ``signoff run signoff/ldo.toml`` of its schematic outside CI, both on 2026-12-24 (``doc/ldo.md``, Status).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - L1
     - Dropout at ss_hot is set by the loop's gain with the pass gate low, so sizing the pass device alone hides it.
     - blocks a binding row
     - The sizing finds the dropout by the row's 1 % rule from one sweep of VIN at 6 mA on the schematic: 165.7 mV at ss, 85 C, with the 440 um pass device's gate at 0.414 V at that point.
     - the sizing's dropout run; ``dropout`` at every corner once the ``dc`` bench's load sweep is mended (D5)
     - open, ``unbuilt:ldo:schematic``
   * - L2
     - A slewing release passes the ring rows while the loop is poorly damped.
     - hides a fault
     - The output stage drives PG both ways through its two cascodes, each fed from VOUT by 8 pF, and ``signoff/ldo.toml`` holds ``ring_small_full`` and ``ring_small_light`` at 0.25 or less. On the first schematic both small-step rings print no figure, because VOUT has not settled in the segment (D4).
     - ``step`` at every corner
     - open, ``unbuilt:ldo:schematic``
   * - L3
     - At ff, 85 C and 1.62 V the pass device leaks more than a light divider draws.
     - blocks a binding row
     - The divider draws about 50 uA, and the sizing prints the leakage at that crossing (28.8 uA with the gate at VIN). VOUT at no load there is still 1.433 V, because the pull-up cascode holds PG about 70 mV below VIN, where the device conducts more than the divider draws (D3).
     - the sizing's no-load run at that crossing
     - open, ``unbuilt:ldo:crossings``
   * - L4
     - The LDO's bench time is set on the schematic, so its sign-off cannot fit in CI once extracted.
     - overruns a budget
     - None yet. A ``step`` run on the schematic took 22 to 26 s of one core and a ``dc`` run 1.5 to 3 minutes, because the fillers' 1,760 devices are evaluated at every DC sweep point; the tiles' view is not built.
     - the timed runs in ``doc/ldo.md``
     - open, ``unbuilt:ldo:schematic``
   * - L5
     - A sizing that misses a target turns CI red instead of standing open.
     - blocks a binding row
     - The sizing writes its best sizing and prints each shortfall on a line that starts with ``missed:``; it stops only for a failed run, a run without its number, or a size that a primitive refuses, and leaves no partial file.
     - ``ldo-size-1`` (a target just past reach writes all three files and prints the shortfall) and ``ldo-size-1-met``, ``ldo-size-2``, ``ldo-size-3``
     - covered
   * - D1
     - At ss, 85 C, ngspice's dynamic gmin stepping settled the LDO's operating point on a state with VOUT far outside the rails, where the kit's res_xhigh_po turns negative (its body resistance falls below zero above about 30 V across a unit).
     - blocks a binding row
     - The LDO's benches and the sizing's runs start the operating point from VOUT at 1.2 V and step the sources instead of gmin (``.options gminsteps=0``), and no run has an ``op`` command before another analysis, because that spoiled the later analysis's own operating point in the same deck.
     - the sizing's runs at ss, 85 C
     - covered for the operating point; the ``dc`` bench's load sweep open (D5)
   * - D2
     - A res_xhigh_po dummy with both ends on one net made Newton's first steps overflow inside the model (``out of range for ^``), which ngspice prints as an error.
     - fails a good layout
     - The LDO's resistor strings are drawn without dummies. The amplifier's strings keep theirs; no amplifier run has printed the error.
     - every sizing run of the LDO, which fails on any printed error
     - covered
   * - D3
     - At no load the pull-up cascode runs out of headroom with PG near VIN, so VOUT rises to 1.243 V at tt and 1.247 V at ss_hot, and ``iq_ua`` is not printed.
     - blocks a binding row
     - None yet.
     - ``iq`` and ``vout_light`` at every corner
     - open, ``unbuilt:ldo:schematic``
   * - D4
     - At 6 mA the whole loop crosses unity near 57 MHz with 15 degrees of margin at tt (13.7 to 17.2 degrees over the three corners, one-off runs of the sizing's loop deck), against 45 to 48 degrees at 0.5 mA, so VOUT rings after the step and ``ring_full`` and both small-step rings print no figure at any corner.
     - blocks a binding row
     - None yet. Cutting the capacitors from VOUT to 2 or 3 rows of MIM units raised the margin only to 20 or 21 degrees in one-off runs, and ``ring_full`` read 0.49 with 3 rows; the loop has its second pole near 10 MHz.
     - ``ring_full``, ``ring_small_full`` and ``ring_small_light`` at every corner
     - open, ``unbuilt:ldo:schematic``
   * - D5
     - The ``dc`` bench's load sweep jumped at its 6 mA point to a state with VOUT far outside the rails at every corner, so ``vout_full_v`` and ``dropout_mv`` of that run are not figures of the circuit.
     - blocks a binding row
     - None yet; an operating point at 6 mA alone reads 1.199 V at tt.
     - ``vout_full`` at every corner
     - open, ``unbuilt:ldo:schematic``
   * - D6
     - The sizing's first loop run broke the loop at the pair's gate on FB and read 7.4 MHz and 103 degrees at 6 mA, because it left out the fast paths from VOUT through the output cascodes, which close a loop of their own.
     - hides a fault
     - The sizing breaks the loop at VOUTS, the side of VOUT that the divider and every capacitor from VOUT read, and injects between VOUT and VOUTS, which reads 56.9 MHz and 15 degrees; it prints a miss under 45 degrees.
     - the sizing's loop runs at 0.5 and 6 mA; the comparison of ``ring_full`` with the margin at tt (R2) once the ring prints
     - covered for the run; the comparison open, ``unbuilt:ldo:schematic``
