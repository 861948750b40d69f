Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation.
Each finding below was fixed in the plan, and every fix is built into the first transistor
netlists. The last column names the bench or run that covers it, and says plainly where that
run does not exist yet. The figures in the failing cases are the reviewers' hand calculations;
no simulation produced them.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Typ, code 8, no carrier: the trim step on the signal side puts +3.2 fC on FG1p, so the
       output sits near +160 mV and the middle '0' of 101 reads 1.
     - Blocks decoding
     - The replica side's selected plates step from 0 to 50 mV; the signal side has an equal
       array held at 0 (``wur_trim``).
     - ``threshold`` bench at every corner (step and sign, +1.4 mV low, +1.8 mV high); the
       '0' bits of ``chain``.
   * - R2
     - Fast, 85 C: pulling the reference diode's gate low also pulls ``iref``, so 1 uA keeps
       flowing in power-down.
     - Blocks power-down
     - A pass gate in series with ``iref`` opens in power-down; benches feed ``iref`` from a
       PMOS mirror on the supply.
     - ``bias`` (``iref_pd_na``) and ``standby`` at fast; ``chain`` wakes from power-down.
   * - R3
     - Fast: a slow ramp mixes up to 0.22 mV of drift into offset, and two ramps measure drift
       over 43 us instead of 90 us.
     - Rows not measured as claimed
     - Offset by a coarse then fine trip search finished within 10 us of ``valid``; drift
       from the stage-2 output at ``valid`` and 100 us later, divided by the gain of the same run.
     - ``offset`` and ``drift`` benches; the search has its own test against a comparator of
       known trip point.
   * - R4
     - A high-pass match gives at most 30 mV at the gate, 2.9 to 3.7 mV at the follower hot.
     - Costs the detector margin
     - Series inductor into ``rf_in`` with the node capacitance as the shunt element,
       on-chip DC-blocking cap_cmim, both gates biased through equal rppd resistors.
     - ``detector`` bench at every corner, tuned and with the node capacitance 10% high and low.
   * - R5
     - Separate starve devices degenerate each inverter, so gm falls to about 0.2 uS and the
       loop crosses unity near 3 kHz.
     - Blocks decoding
     - Both inverters of a stage share one top current source and one bottom triode device.
     - ``amplifier`` gain and bandwidth rows; ``stability``.
   * - R6
     - With the reset switch closed the probe measures the reset loop; with it open the
       operating point rails the floating gate.
     - Blocks both phase-margin rows
     - Stage in hold, a bench-only DC path above 1 Tohm from 1 kHz up, Middlebrook double
       injection at the output side of Cf.
     - ``stability`` at every corner; reset settling rows in ``threshold``. The check against
       the trim step's overshoot in transient has not been run.
   * - R7
     - Twelve flip-flops and 33 gates come to about 59 nA at fast and 85 C against 40 nA.
     - Likely blocks power-down
     - At most 10 flip-flops. The first standby run put the sequencer at 321 nA, so it now
       sits behind a supply switch with a power-up reset (``wur_seqsupply``).
     - ``sequencer_leak`` and ``standby`` at fast; the planted fault of the switch's polarity.
   * - R8
     - With Cin/Cf of 10 and inverter gains of 30 to 100 the total gain is 52 to 80, and the
       drift shares overrun.
     - Costs margin
     - Cf sized from the measured inverter gain; design point near 0.57 MHz.
     - ``amplifier`` rows at every corner; ``drift``.
   * - R9
     - rppd spread moves the code-8 threshold from 1.46 to 1.74 mV, leaving 0.06 mV on the
       zero side at fast.
     - Costs margin
     - Both sides of the margin are budgeted; the zero side at fast is the tight one.
     - ``threshold`` at every corner; ``chain`` at fast.
   * - R10
     - The noise budget counted stage-1 kT/C, which stage 2 stores and cancels.
     - Costs margin on the stretch row
     - Frozen stage-1 output noise, stage-2 kT/C over the stage-1 gain, and band noise.
     - The model, which is not built yet.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - 1 uA charging 20 pF of detector gates takes 10 us, so the gates still ramp at ``rst1``
       and an RC mismatch stores offset that no bench sees.
     - Hidden offset
     - 0.7 pF blocking capacitors and 120 kohm gate resistors; ``vgb`` is a diode stack of low
       impedance with no capacitor, so the gates settle within 2 us of ``bias_en``.
     - ``detector`` (``settle_uv`` row); ``offset`` uses the transistor detector with mismatch,
       woken from power-down.
   * - S2
     - Offset and drift are bound on the extracted layout, but the plan judges them on the
       schematic only, where layout coupling such as rst2 onto one floating gate is absent.
     - Rows signed off on the wrong netlist
     - A configuration of kind analog for ``wur_fgamp`` with DRC, LVS and the offset and drift
       rows on the extracted netlist.
     - Not built yet: both rows stay pending until the layout and that configuration exist.
   * - S3
     - ``valid`` is a fixed count, and a '1' as the first bit hides a settling tail that holds
       the output high without carrier.
     - Wake-up not measured
     - The chain sends a carrier-free '0' from ``valid``, then 101; ``wakeup_us`` runs to the
       first decision after which every decision is right.
     - ``chain`` at every corner.
