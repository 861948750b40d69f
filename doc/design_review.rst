Design review
=============

The plan, the first circuit and the built specification were each reviewed by reviewers who
had no part in them. Every table gives the failing case, its severity, the fix or the reason
for none, and the run that covers it. That run is a CI row or a make target outside CI, and the
datasheet (Results) holds the figures of the CI rows.

Findings on the first plan
--------------------------

The plan was reviewed before design work by reading and hand calculation, with no simulation,
so the figures in these failing cases are hand calculations. Every fix is built into the first
transistor netlists.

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
     - ``standby`` at fast, which draws ``iref`` from its mirror (``powerdown_current``);
       ``bias`` prints the pin's power-down current (``iref_pd_na``) at typ and at every
       crossing; ``chain`` wakes from power-down.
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
     - ``stability`` at every corner; reset settling rows in ``threshold``, which also prints the
       trim step's overshoot (under 0.3% at typ, under 1% at every crossing).
   * - R7
     - Twelve flip-flops and 33 gates come to about 59 nA at fast and 85 C against 40 nA.
     - Likely blocks power-down
     - At most 10 flip-flops. The first standby run put the sequencer at 321 nA, so it now
       sits behind a supply switch with a power-up reset (``wur_seqsupply``).
     - ``standby`` at fast, with the kit-cell netlist on the switched rail
       (``powerdown_current``); the planted fault of the switch's polarity.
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
     - ``noise`` at every corner counts the three terms (estimates), and the ``model`` bench
       takes them.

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
     - 0.7 pF blocking capacitors and gate resistors (120 kohm then, 20 kohm since the noise fix
       of C2); ``vgb`` is a diode stack of low impedance with no capacitor, so the gates settle
       within 2 us of ``bias_en``.
     - ``detector`` (``settle_uv`` row); ``offset`` uses the transistor detector with mismatch,
       woken from power-down.
   * - S2
     - Offset and drift are bound on the extracted layout, but the plan judges them on the
       schematic only, where layout coupling such as rst2 onto one floating gate is absent.
     - Rows signed off on the wrong netlist
     - A configuration of kind analog for ``wur_fgamp`` with DRC, LVS and the offset and drift
       rows on the extracted netlist.
     - ``signoff/wur_fgamp.toml`` (DRC, LVS and its own row on the extracted core); ``offset``
       and ``drift`` simulate the extracted core with the other blocks as schematics.
   * - S3
     - ``valid`` is a fixed count, and a '1' as the first bit hides a settling tail that holds
       the output high without carrier.
     - Wake-up not measured
     - The chain sends a carrier-free '0' from ``valid``, then 101; ``wakeup_us`` runs to the
       first decision after which every decision is right.
     - ``chain`` at every corner.

Findings on the first circuit
-----------------------------

The first transistor netlists, benches and CI results were read against the plan, with two
short runs at fast. Each finding below has its fix in the circuit or bench named, and the run
that covers it. Figures are from ``signoff sim`` runs with ``wur_fgamp`` extracted (capacitance
only) and every other block on the schematic, unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Fast, 85 C, awake, then ``en`` falls: the sequencer's rail decays through leakage and holds
       ``rst1`` and ``rst2``, which reset high, at mid-rail into the amplifier's inverters on
       ``vdd``; 884 nA averaged over the 100 us after the fall.
     - Blocks power-down
     - The resets are active low (``rst1_n``, ``rst2_n``), so every sequencer output resets to
       0 V, and a weak NMOS in ``wur_seqsupply`` (0.15u/2u) discharges ``vdd_seq`` while ``en``
       is low, slowly enough that the flops clear first.
     - ``standby`` starts awake and averages the 100 us after the fall (``powerdown_current``,
       ``sequencer_outputs_after_fall``); ``seqsupply`` at every corner; the header-polarity
       fault.
   * - C2
     - Fast, ``.noise`` of the detector through the L-match and the amplifier in hold: the
       120 kohm gate resistors put 46 uV into an 82 uV band term, and sigma is 115.6 uV against
       80 uV (estimate, schematic).
     - Costs the noise budget
     - Gate resistors of 20 kohm and strong-inversion sinks in ``wur_detector``; stage 1 at
       2 uA an inverter and both stages at l=2u, Cin2 1 pF.
     - ``noise`` at every corner (``noise_sigma``, ``noise_gate_resistors``, estimates) and
       ``noise_sigma_fast_low_supply``.
   * - C3
     - ``offset``, ``threshold`` and ``drift`` put VCVS test inputs between ``det_p`` and the
       amplifier, and leave out the wire loads of ``wur_analog``.
     - Benches break the rule
     - The benches place ``wur_analog`` itself; charge enters through a bench-only cap_cmim on
       each first floating gate, behind 1 kohm and 10 pF, referred by Cin over the plate as the
       kit's models give them in the same run.
     - ``offset`` (30 samples a corner), ``drift`` (10 samples at fast), ``threshold`` at every
       corner; tests of the ratio with known plates of 1/50, 1/100 and 1/200 of Cin and of a
       missing plate.
   * - C4
     - The netlist claimed an inverter gain near 80; it was 37.5 to 53 in stage 1, so the
       stage-1 loop gain was near 2.5 and the total gain 82.2 at fast and 81.9 at ff, 1.08 V,
       85 C.
     - Costs margin
     - Inverters at l=2u (stage-1 inverter gain 44.6 to 60 over corners and crossings); the
       comment gives the measured figure.
     - ``amplifier`` prints ``inv1_gain`` and ``inv2_gain`` at every corner; rows
       ``amp_gain_fast_low_supply`` and ``amp_bandwidth_slow_hot``; ``make crossings``.
   * - C5
     - The kit-cell sequencer behind a plain 1 kohm stops ngspice with a NaN node at every
       retry as its reset is released.
     - The rail's wake-up and the sequencer's clocked current were not simulated
     - No single cell or device gives NaN at its own bias: every transistor replayed alone at
       the last accepted step is finite, and the stop needs most of the netlist on the soft
       rail. A step held to 0.25 to 1 ns passes some decks. The clocked current is taken with
       the kit cells on their own ideal supply, with ``en_seq`` from the real switch.
     - ``tests/cases/sequencer_soft_rail.sp`` (a listed miss); ``current`` at typ, which
       prints the kit-cell sequencer's share; ``make sequencer-wake`` outside CI, which
       completes at typ and fast and stops at slow (listed in pending).
   * - C6
     - ``chain``, ``current`` and ``offset`` ran the d_cosim sequencer on ``vdd`` with its reset
       from ``en``, so the supply switch never acted among the analog blocks.
     - The macro's wake-up was not simulated
     - The d_cosim view sits on ``vdd_seq`` behind ``wur_seqsupply`` and takes its reset from
       ``en_seq`` in ``chain``, ``current`` and ``standby``. The offset, threshold and drift
       benches keep it on ``vdd`` with its reset from ``en``.
     - ``chain`` at typ, slow and fast (``chain_decode``, ``wakeup_time``).
   * - C7
     - The chain's ``xtrtol`` of 30 reads the detector level about a quarter low, which alone
       puts the square-law trip power 1.3 dB from the circuit's.
     - Decides the model's agreement
     - The single-bit trip runs of ``model`` set ``xtrtol`` to 7 with a 230 ps tick while the
       carrier is on. The detector bench's 2 pF load reads 6 to 7% above the receiver's own
       level, so the model takes the level of the detector driving the amplifier in hold.
     - ``trip_detector_level``, ``detector_level_loaded`` and ``model_agreement`` at typ and
       slow.
   * - L1
     - Drawn core, typ: ``r2`` ran 5 um above the trim array's signal bus with no twin near
       ``fg1n``, 0.08 fF more onto ``fg1p``; +0.054 mV of residual offset with no mismatch.
     - Costs offset margin
     - Supplies and ``ib_trim`` take the tracks nearest the array, and every full-height line
       comes down both sides; ``r2`` now couples 13.3 aF onto each gate.
     - ``offset`` on the extracted core.
   * - L2
     - Drawn core: the array's straps and plate lines add about 6% onto each gate, so the
       code-8 threshold read 1.773 mV at slow and +1.8 mV read ``dout`` low.
     - Blocks the threshold rows
     - Trim units drawn at 2.2 um (7.6 fF) in the schematic and the layout.
     - ``threshold`` at every corner; ``make crossings`` (a miss at ff with wcs passives,
       listed in pending).

Findings on the built specification
-----------------------------------

With every row signed off, the netlists, benches, layout script, tests, configurations and
documents were read again, with short runs at fast in a copy and the planted faults run in
copies.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Fast: each first floating gate leaks about 46 pA through the stage-1 PMOS, and the kit's
       mismatch never varies gate current, so the drift row could not see the imbalance; stage 2
       climbs toward the edge of saturation at ff, 1.08 V, 85 C.
     - Hidden failure of the drift row
     - The imbalance is stated in the bench as an estimate (a bench PMOS of a tenth of the
       stage-1 PMOS's gate area on each first gate in turn); the inverter PMOS bulk moved onto
       the starve node, which halves the gate leakage.
     - ``drift`` and ``drift_replica`` at fast, 10 samples, code 8, with a trip search at the
       end of the window; ``first_gate_leak`` (``amplifier`` at fast, gate currents printed at
       every corner); ``stage2_common_mode_end`` at ff, 1.08 V, 85 C.
   * - D2
     - ``detector_gate_settling``, ``reset_settling_stage1`` and ``reset_settling_stage2`` read
       the difference of matched halves without mismatch, so a loop a hundred times slower
       reads the same.
     - Rows cannot fail
     - Each node and their difference are read against the node's own value at the end of the
       window (``benches/settle_read.inc``); limits unchanged.
     - The three rows at every corner; ``tests/test_settle_read.py``, in which a node with a
       hundredfold time constant fails.
   * - D3
     - The stage-1 top device (16u/4u) against four 1u/4u diode units gave 1.64 to 1.67 uA an
       inverter instead of 2 uA, and the clamp replica ran at a higher current density, 17 to
       31 mV above the stored gate.
     - Costs noise margin and hold leakage
     - Every top device is built from the diode's own unit as separate instances; each clamp
       replica is a slice of its stage at the same lengths and current density; comments give
       the measured currents.
     - ``bias`` (stage and clamp currents printed); ``clamp_level_stage1`` and
       ``clamp_level_stage2`` at every corner (``amplifier``).
   * - D5
     - ``chain`` at ``xtrtol=30`` read the detector 8% below ``detector_loaded``.
     - Binding rows rest on an unconverged transient
     - Every chain deck sets ``xtrtol=10`` in the shared body; ``chain`` runs the
       ``detector_loaded`` deck beside it and prints the ratio of the levels at its first '1'.
     - ``chain_detector_level`` at every corner, with ``chain_decode`` and ``wakeup_time``.
   * - D6
     - The detector rows loaded each output with 2 pF, which read 6 to 7% above the amplifier
       in hold.
     - Costs about 6% of the detector figures
     - Every copy in ``detector`` drives the amplifier in hold with the receiver's wire
       estimates.
     - ``detector_level``, ``detector_level_detuned_high`` and ``detector_level_detuned_low``
       at every corner.
   * - D7
     - ``make crossings`` ran every block but ``wur_seqsupply``, whose rail once emptied before
       its reset at slow and left an output at 170 mV.
     - A known race not run where it is worst
     - A short bench of the switch alone (``seqsupply``): rail up and ``en_seq`` released
       before the first clock edge, then outputs at 0 V and the rail discharged after ``en``
       falls. ``seqsupply`` and ``standby`` join the crossings.
     - The six ``seqsupply_*`` rows at every corner; ``make crossings`` (Corner crossings,
       Results), where ``seqsupply_outputs_off`` misses at ff, 1.32 V and -40 C (listed in
       pending).
   * - D8
     - ``sequencer_cosim`` and ``sequencer_leak`` had no row, so signoff never ran them, and
       R7 named ``sequencer_leak`` as its cover. ``chain_long`` was last run on the
       all-schematic circuit, at typ only.
     - Coverage claimed where none exists
     - ``seqsupply`` replaces ``sequencer_cosim``, with rows. ``sequencer_leak`` is removed,
       since ``standby`` runs the same kit cells behind the switch at fast. ``chain_long`` and
       ``sequencer_wake`` move to a configuration outside ``signoff/``, run by
       ``make chain-long`` and ``make sequencer-wake``.
     - This table names only runs that happen. ``make chain-long`` at typ, slow and fast on
       the extracted core, recorded in the README (Results).
   * - D11
     - Most comments in ``ip/`` and ``benches/`` were sentences rather than labels, comments
       retold history, some gave wrong values, and the same figures stood in the README,
       datasheet, design notes and this table.
     - Style
     - Bench comments become labels, with reasons beside the values and hazards in a sentence;
       history stays in the design notes; the README keeps its table of main results, and the
       design notes and this table point to the datasheet.
     - Reading.

Findings on the leakage repairs
-------------------------------

After the floating-gate leakage repairs, the netlists, benches, tests and documents were read
again, with drift runs at fast in a copy on the schematic and the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Fast, extracted core: the drift bench took its gain across a plate step while the
       outputs drifted 0.39 mV/us, so the gain read 96.4 against 86.8 and the worst sample
       read 0.374 mV where about 0.415 mV was right. About 0.14 mV at code 8 was not
       explained by the stated imbalance.
     - Hidden failure of a binding row
     - ``drift`` and ``drift_replica`` find the threshold by trip searches at the start and
       at the end of the window, with decisions 100 us apart, and ``drift_mv`` is their
       difference. Most of the code-8 term was the reading; the rest (-0.026 mV on the kept
       core) is output-dependent gate current that no device size moved, and stays
       (Design notes, Code-8 term). The stage-1 PMOS is 1 um long, Cin2 28 um with Cf2
       7.8 um, and the stage-1 reset switches 0.3 um wide (Design notes, attempts 4 to 6).
     - ``drift`` and ``drift_leak_on_replica_gate`` at fast, ten samples each;
       ``noise_sigma`` at every corner; ``tests/test_drift_read.py`` (known drift of 0.4 mV
       in both signs within 2%, gain and leak in both orders, a sagging gain, a comparator
       that never trips, missing decisions).
   * - F2
     - Fast, replica side: the differential reading said the threshold rose about 0.10 mV
       while the search at the end found about 0.25 mV.
     - The drift figure was uncertain
     - The trip searches give the figure. The differential reading beside them takes each
       end's gain from pulses read against the drift line, because at code 8 the outputs sit
       134 mV from balance where the stages' gain sags as their common mode climbs (88.5 to
       85.5 on the old core).
     - Both decks print ``trip_start_mv``, ``trip_end_mv``, ``drift_diff_mv`` and the gain at
       both ends; on the kept core the two readings agree within 0.015 mV in every sample.
   * - F3
     - CI ran ``detector_loaded`` up to three times a corner, and the chain ran through the
       model bench's writer, which edits ``.param`` lines by pattern. A clean clone took 34
       minutes with other runs on the same cores.
     - Costs the CI time that the correlator needs
     - ``chain_bench.py`` writes and runs its decks with a small runner of its own through
       ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, sharing include flattening and the
       log's void reasons with the model bench; ``detector_level_loaded`` reads the chain
       bench's own run of the deck, and the stand-alone bench moved outside CI. The chain
       decks run at ``xtrtol=12``, the loosest step whose worst ratio (0.986 at fast) stays
       1% inside the band (Design notes, Chain step). Signoff runs one job a core, the
       offset deck's largest step between decisions is 50 ns, and each detector copy is a
       run of its own (Design notes, CI over its 30 minutes).
     - ``chain_detector_level`` and ``detector_level_loaded`` at every corner; the CI time
       in the README (Bench run times).
   * - F4
     - ``noise`` read the gate resistors' share from devices inside the detector, and
       ``bias`` loaded the top units with the schematic stages, so both would break once the
       blocks are drawn.
     - Blocks drawing the other blocks
     - The gate resistors' share is the difference of two ``.noise`` runs, the second with a
       noiseless AC path across each gate resistor at the bench's level; ``bias`` loads the
       mirrors through ``wur_fgamp``'s own ports.
     - ``noise_gate_resistors`` and ``noise_sigma`` at every corner; the three bias current
       rows at typ; ``tests/test_noise.py``.
   * - F5
     - The stage PMOS wells on ``st1`` and ``st2`` have no junction in any netlist.
     - Costs margin, unmeasured
     - ``make layout`` writes each drawn well's area and perimeter beside the GDS as an
       estimate, the zero-bias capacitance of the kit's deep n-well diode (``ddnwpsub``, the
       nearest model the kit has), and every bench that holds the core includes it.
     - ``well_estimate_nets`` at every corner, which fails if a bench's node names miss the
       core; ``threshold`` and ``drift`` at fast; ``tests/test_wells.py``.
   * - F6
     - The texts called the bench's imbalance 10% where the device carried about 20%, and
       gave other figures that no run had made.
     - Style
     - Each text takes its figure from a named run; the bench device's share is 2.6 pA
       against the stage PMOS's 13.0 pA at the fast stored point (schematic operating point).
     - Reading.
   * - F7
     - A checkout under a folder with a capital letter: ngspice lowercases the d_cosim image
       path, Icarus cannot open it, and every co-simulated bench reads 'valid never rises'
       with only warnings.
     - Hidden failure for a user
     - No path string survives the lowercasing, so ``make rtl`` stops in such a checkout
       with a message that names the cause, both bench runners refuse a co-simulated deck
       there, and 'Unable to open input file' voids a run. The co-simulated benches still do
       not run in such a checkout.
     - ``tests/test_spice_deck.py``: a lowercase copy runs a short co-simulated deck in which
       ``valid`` rises, and a copy under ``CapsCheckout`` stops at ``make rtl`` and in the
       runner before any run.
   * - F8
     - ``chain --at emf=0.00317`` and ``--at code=15`` ran the pin case, because the deck's
       own ``.param`` line came after the header's.
     - A check silently runs another case
     - ngspice takes the last ``.param`` of a name, so the chain bench repeats the header's
       ``.param`` lines after the deck, and refuses a parameter that none of its decks names.
     - ``tests/test_chain_bench.py``; ``chain --corner typ --at emf=0.00317`` printed
       2.042 mV against 7.85 mV at -40 dBm (Design notes, Parameters given to the chain
       bench).

Findings on the address correlator plan
---------------------------------------

Before the correlator was built, its plan, the leakage budget and the drawn blocks were read by
hand calculation with no simulation. The figures in these failing cases are that reviewer's
hand calculations; the covering runs give the built figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A decision taken 0.07 to 0.55 us after a falling bit edge reads the OR of two bits, so
       node 0x0F0F at ``tol`` 0 reads 0x0E0F, sent with its edges 0.3 us before clock edges, as
       its own address.
     - Hidden failure
     - A bit counts only when decisions 4k and 4k+1, 1 us apart, both equal it, over a window
       of 62 decisions (69 flip-flops). The recorded step responses cross zero 95 to 125 ns
       after the carrier starts and 316 to 355 ns after it stops (extracted core, typ, slow and
       fast), so the fall is faster than the plan's estimate.
     - ``correlator_bench`` (``correlator``, 27 cases at 10 edge phases on the recorded step
       responses of each corner, 0x0E0F sent to 0x0F0F among them) and ``correlator_flops``;
       the planted single-decision compare fails it with 167 failures.
   * - E2
     - After silence, a carrier that starts 60 to 85 us after ``valid`` matches 0x0001 at
       ``tol`` 0, and a steady carrier switched on 32 to 53 us after ``valid`` matches 0x00FF.
     - Hidden failure
     - An address is legal only with at least 2 ``tol`` + 3 transitions, and ``match`` stays
       low for any other. The datasheet gives the rule and the false-match rate a window
       from the model.
     - ``correlator_bench``: a carrier that starts, stops or bursts mid-window, a steady
       carrier, and one illegal address at each ``tol``; ``tests/test_model_packet.py``.
   * - E3
     - With an 80 us copy period the windows see two copy phases only, and 34 to 52 us of the
       80 us of transmitter phase never wake the node; with 100 us, 77% never do.
     - Hidden failure
     - The datasheet names a copy period of 76 us, and the model gives the worst and mean
       windows to wake over the transmitter's phase with the reset's carrier-free condition.
     - ``tests/test_model_packet.py``: 100 us and 80 us leave phases that never wake (78%, and
       45% or 70% by the address's last bits); 76 us wakes every phase within the
       hand-worked bound of 11 windows.
   * - E4
     - The correlator's clock edges draw about 0.6 pC from the sequencer's 1.35 pF rail, a dip
       of 0.3 to 0.45 V on the outputs into the analog blocks.
     - Hidden failure
     - ``vdd_seq`` carries 33 pF of thick-oxide NMOS (100 units of 40u/2u) with a 12 pF MIM
       over it, the header is 8u/0.5u and the reset RC 200 ns (Design notes, Clock-edge dip
       on the logic rail). The kit cells run clocked on the real header.
     - ``logic_rail_dip`` at slow (32.2 mV in the bench's own run, against 50 mV; 45.8 mV at
       typ and 84 mV at fast in runs without a row, where the faster cells draw more charge);
       the ``seqsupply`` rows at every corner.
   * - E5
     - An address run on transistors takes 22 minutes a corner with a dense address, and the
       flow covered the sequencer alone.
     - Blocks a row of the check
     - ``chain_address`` sends the sparse legal address 0x8002 (8 us of carrier) through the
       correlator in d_cosim at every corner; the stock flow takes the sequencer and the
       correlator together; the reset test runs on the logic top, ``match`` included.
     - ``address_match``, ``address_wakeup``, ``address_bit_errors`` and
       ``address_match_time`` at every corner; ``flow_violations`` and the four slack rows;
       ``sequencer_reset``.
   * - D4
     - ``chain`` sends a carrier-free '0' first, so its wake-up row cannot fail for a slow
       signal path: the first '1' is decided 19 to 20 us after ``en``.
     - The wake-up row cannot fail
     - ``chain_address`` starts its address with a '1' 0.37 us after ``valid``, and its
       wake-up counts to the first decision after which every judged decision is right.
     - ``address_wakeup`` at every corner, beside ``wakeup_time``.
   * - D9
     - The stretch sensitivity search ran in the same try as the trip comparison, so its
       failure voided ``model_agreement``; no figure of the model had a row that a circuit
       fault moves; the trip decisions had no row; the model bench edited ``.param`` lines
       by pattern.
     - Weak checks
     - The search runs after the binding figures print, and its failure leaves them; the
       trip decks are decks of their own at -40 and -46 dBm, written by the chain bench's
       writer after the header and netlist; the model's zero margin has a row, and the
       half-width trim mirror fault is declared against it.
     - ``trip_decision_high`` and ``trip_decision_low`` at typ and slow;
       ``model_zero_margin`` (slow, 85 C), which the trim mirror fault fails;
       ``tests/test_model_trip.py``, in which a failed search leaves the binding figures.
   * - D10
     - ``flow/slack.tcl`` read one SPEF for the slow and the fast Liberty, and fast hold slack
       was 0.102 ns, about the flow's own hold margin.
     - Hold at fast not timed with its own wires
     - Each corner is extracted again with the kit's own OpenRCX rules (max at slow, min at
       fast) and with the stock flow's rules, and the worse slack stands. The kit's min and
       max rules give heavier wires than the stock flow's rules on short nets, so fast hold
       comes from the stock flow's extraction. The slacks are OpenSTA's
       ``report_worst_slack``.
     - The four slack rows of ``flow``; ``tests/test_flow_read.py``.

Findings on the correlator as built
-----------------------------------

The plan as it was to be built (one logic top on ``vdd_seq``, falling-edge sampling through one
clock inverter, a decoupled rail) was read by one reviewer who had no part in it, given only the
specification and that plan, by hand calculation from the kit's Liberty and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A window can complete an address only if it starts 0 to 22 us after ``valid``, so a
       node that hears its address back to back every 64 us is found in about 40% of windows.
     - Hidden failure
     - No change: the window length is the specification's. The datasheet states the start
       range, and the model's windows to wake over the transmitter's phase include it.
     - ``tests/test_model_packet.py`` (a copy seen from ``valid`` to 22 us after it; windows
       to wake at 76, 80 and 100 us).
   * - G2
     - The plan's words could read as comparing the oldest pair with ``addr[0]``, and a
       palindromic test address would hide a reversed order.
     - Hidden failure
     - The RTL compares the oldest pair with ``addr[15]``, the first bit sent. The bench's
       addresses are not palindromes (0x0F0F, 0x3C6F, 0x36C3, 0x3CB5, 0xB2D3).
     - ``correlator_bench``; ``address_match`` with 0x8002 on transistors.
   * - G3
     - With no frame mark, a stream of another node's copies holds every rotation of its
       address, so 0x96A5 is found in repeated 0x2D4B.
     - Hidden failure (false wake-up)
     - A rule of use in the datasheet: an address must differ in more than ``tol`` bits from
       every window that spans two copies of another node's address.
     - Reading. No bench checks a network's address plan.
   * - G4
     - From the kit's Liberty at slow, about 2.2 pC is drawn at a falling clock edge with
       ``dout`` toggling 1010 (every shift flop toggles) and about 1.2 pC at a rising one, so
       12 pF dips about 180 mV and 50 mV needs about 45 pF.
     - Blocks the rail row as sized
     - Measured on the kit cells on an ideal rail: 1.57 pC at slow, 2.20 pC at typ and
       3.85 pC at fast on the falling edge with ``dout`` 1010; 1100 and a random pattern draw
       no more at slow. The decoupling is sized from these figures (E4).
     - ``logic_rail_dip`` at slow; Design notes, Clock-edge dip on the logic rail.
   * - G5
     - The decoupling capacitor's charge is drawn at every wake and dumped at every
       power-down, and neither the active-current row nor the power-down row sees it.
     - Hidden failure
     - ``seqsupply`` prints the charge drawn from ``vdd`` between ``en`` rising and the first
       clock edge and its average over the 200 us period (48.0 pC, 240 nA, at typ with the
       logic's kit cells on the rail; 37.1 pC at slow without them, Design notes, Logic left
       off the switch bench's rail). The datasheet gives no duty-cycled average yet.
     - ``seqsupply`` (printed, no row).
   * - G6
     - A rail dip moves the clock inverter's threshold, so a slow ``clk`` edge could clock
       the 69 flops twice.
     - Hidden failure with real edges
     - Checked rather than changed: with the rail decoupled, the kit cells shift exactly once a
       period with 1 ns and with 20 ns clock edges at slow.
     - ``logic_shifts_fast_edges``, ``logic_shifts_slow_edges`` and
       ``logic_register_contents`` at slow.
   * - G7
     - ``comp_en`` rises after the 14 us edge, so the sample at 14.5 us could be the latch's
       state from before the enable.
     - Costs a bit or a microsecond
     - None needed: the comparator's clock input is a NAND with ``comp_en``, which fires
       when ``comp_en`` rises in the clock's high phase, so the sample at 14.5 us is a
       decision taken at 14 us (read from ``ip/wur_comparator.sp``).
     - Reading. ``address_match_time`` cannot tell the two apart, because the first sample
       reads '0' either way with the address starting 0.37 us after ``valid``.
   * - G8
     - ``match`` set on the last falling edge before ``en`` falls lasts only until ``en``
       falls, a runt pulse the chip can miss.
     - Hidden failure for a user
     - No change to the pin's behaviour, which the specification sets. The datasheet tells
       the chip to sample ``match`` while ``en`` is high, at the latest on the next rising
       clock edge, or to keep ``en`` high once it has risen.
     - Reading.
   * - G9
     - At ``tol`` 3 about 7% of windows on random traffic match, and pairs drift out of their
       bits if the transmitter's bit clock and ``clk`` differ by a few percent.
     - Costs margin
     - The datasheet gives the false-match rate at each ``tol`` from the model, advises
       ``tol`` 0 or 1, and states that the clocks must agree to about 2%.
     - ``tests/test_model_packet.py`` (false-match rates); the clock rule is a hand
       calculation, with no bench.
