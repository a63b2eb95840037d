Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who
were given only the requirements and the plan. They worked concrete cases by hand (linear
and square-law ladder models, two-pole settling models) and ran no circuit simulation. A
second reading of the plan added case S1. After the first cut had run at typical, it was
read again as a review reads it (netlists, benches and waveforms), and the change to the
ladder's gate bias was reviewed by one reviewer who had no part in it. That second review
gave R9 to R17, three of them from simulation of the first cut (R9, R15 and the phase
margin case of R17). Each finding below has been fixed in the plan, and no limit of the
specification was eased.

The last column names the bench or test that covers the finding. Where that run is not
made yet, the entry says so, and the matching row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The DNL sensitivity to a bus-to-bus voltage is 85 LSB times dV/V_L, and V_L is at
       most about q/(2n) with the unit gates at VDD. At typical, 0.37 mV of buffer offset
       at 2.2 sigma plus the error of 74 dB of gain gives 0.88 LSB from the buffer alone.
     - blocking
     - VG lowered from 0.25 to 0.12 V to raise q. The budget uses V_L from gm/ID tables at
       each corner. Buffer offset sigma near 0.1 mV and at least 80 dB of gain. Chopping or
       auto-zero of the first stage is the fallback, to be decided before layout.
     - Row ``dnl`` (bench ``dnl``, 20 seeds at every corner, in CI, on the drawn ladder
       extracted with capacitance only), which also prints ``vl_v`` and the buffer's share of
       the DNL (an estimate, 85 LSB times the bus error over V_L). On the schematic ladder the
       share reached 0.41, 0.51 and 0.73 LSB at tt, slow and fast over 20 seeds, over its
       0.25 LSB budget, although the row held. The buffer's gain at code 0 was mended
       (0.25 to 0.07 LSB nominal at fast). Three attempts on the random part failed: a
       larger pMOS mirror and larger boost devices broke settling, and a chopped first stage,
       tried in a scratch copy only, left 0.73 LSB at fast from charge injection and 0.7 to
       2.4 LSB of ripple. The share stands in the pending list with its best figure.
   * - R2
     - Every voltage is a mirror current times an rppd resistance. At the slow corner
       code 255 sits at 1.037 V under a 1.08 V supply, where the class-A output has 49 to
       57 dB of gain, so codes 251 to 255 lose up to 1.2 LSB. The fast corner cannot reach
       0.95 V.
     - blocking
     - A 4-bit range trim on the mirror ratio, searched before the code. Its reset value
       sits 6.25 % low, and the DNL row is measured at that value. Buffer B rests in its
       low range in 8-bit mode.
     - Row ``dnl`` at the slow corner. The code-255 check at ff, 1.08 V, 85 C and rppd
       +10 % (bench ``headroom``, ``make crossings``) gave 65.8 dB of buffer gain on commit
       f864497, under the 80 dB budget, with the top five steps within 0.025 LSB. It stands in
       the pending list.
   * - R3
     - Units sized for matching hang 14 to 32 pF on the output bus at code 0. With
       R_f = 80 kOhm a falling step takes 2.5 to 4 us to settle to 1.5 mV, and a two-pole
       response needs about 8.5 time constants.
     - blocking
     - Ladder current raised to 30 uA (R_f = 26.8 kOhm), units sized against bus
       capacitance as well as matching, settling budgeted with two poles at codes 0 and
       255, search steps of 1.5 us.
     - Row ``settle_high`` (bench ``step``, both edges) and rows ``pm_high`` and
       ``pm_low`` (bench ``loop``).
   * - R4
     - At the slow corner the LSB is 3.43 mV, so quantization, comparator offset at
       3 sigma and settling add to 8.28 mV before noise.
     - serious
     - Comparator offset sigma at most 1.0 mV, the trim restores the nominal LSB, and a
       noise term is estimated from ``.noise``.
     - Rows ``cal_high`` and ``cal_low`` (bench ``cal``, 20 seeds at every corner). The
       noise estimate from ``.noise`` (bench ``noise``, ``make noise``) gives 2.5 to
       3.2 mV at 3 sigma, which does not fit the budget. It stands in the pending list.
   * - R5
     - Controller sequences end with a silent wrong result: a start in dual mode, an
       update during step 3, IREF arriving after the start, a target out of range.
     - serious
     - Mode, range and host updates held while busy, a held update applied last, a start
       taken only in 8-bit mode, CAL_ERR on a refusal or a result of 0 or 255, a 20 us
       bias wait after reset, and RST_N aborts.
     - One case each in the controller's Icarus testbench (``tb/controller_tb.sv``), and
       cases ``dual_mode_start_refused``, ``update_during_search``,
       ``mode_and_range_during_search``, ``reset_during_search``, ``start_in_bias_wait``
       and the targets outside each range of the search bench around the Verilog-A model
       (row ``search_bench``, note on the search bench).
   * - R6
     - The comparator's input pair kicks 20 to 25 fC into VTGT at each strobe, which has
       under 1 pF, so through 1 kOhm VTGT moves 12 to 20 mV.
     - serious
     - A 10 pF MIM capacitor at the comparator's VTGT input. The benches drive VTGT
       through 1 kOhm.
     - Bench ``comparator`` (``kick_mv``) and bench ``cal``.
   * - R7
     - A 4-bit ladder's bus carries at most 15/16 of its current, so dual-mode code 0
       misses both ranges.
     - serious
     - Each 4-bit ladder gets 17/16 of I_L in dual mode.
     - Bench ``xtalk`` prints dual-mode codes 0 and 15 of both channels.
   * - R8
     - The plan's 150 CPU minutes for CI left out faults, model runs, INL draws, the flow
       and the extraction. The estimate is 300 to 400 CPU minutes.
     - serious
     - A slow-corner calibration run is timed before the CI configuration is settled, and
       planted faults go on short benches.
     - The timed run and the wall time of CI are recorded in the README. The benches were
       made faster without changing a row, corner, seed or code (note on CI time), and the
       last CI run took 3175 s on 8 cores (commit 3a08974), under the 60 minutes allowed and
       above the 45 we aim at.
   * - S1
     - A CAL_START given during the 20 us bias wait was either remembered or dropped,
       depending on the reading of the plan, and BUSY was undefined during the wait. If
       it is dropped, the host waits for a CAL_DONE that never comes.
     - serious
     - A start received during the wait is remembered, BUSY rises at once, and the search
       begins when the wait ends.
     - Case "start 5 us after reset" of ``tb/controller_tb.sv``, and bench ``top``, which
       requests calibration 2 us after reset.
   * - R9
     - Every ladder gate sat at VDD. A unit drew 10.7 nA of gate current at tt and 60 nA
       at fast, each leg carried about three units' worth at every code, and the largest
       DNL with no mismatch was 1.88 LSB at tt and 16.9 LSB at fast.
     - blocking
     - Unit gates on VGL from a replica fed with 5 uA, switches and the drivers' last stage
       on VSW, leakage twins on every leg (R11).
     - Row ``dnl`` (bench ``dnl``, 20 seeds at every corner, in CI, drawn ladder). Row
       ``ladder_dnl`` of the ladder's own configuration (bench ``ladder_drawn``, the drawn
       ladder alone at every corner, in CI). Bench ``ladder`` on the schematic prints each
       leg's excess before and after its twin. The drawn ladder's DNL with wire resistance
       is not measured on its final routing, which stands in the pending list.
   * - R10
     - Seen from N0 the ladder is one unit returned to VG, so a lower unit gate bias alone
       saturates it: at q = 0.3 V the fast corner would need twice the unit's saturation
       current.
     - blocking
     - The replica is a twelfth of a unit, so I_L is half of a unit's saturation current
       at every corner. Units of 9.6 um by 6.5 um (62 um^2).
     - Bench ``dnl`` prints ``n0_minus_vg_v``, ``vl_v``, ``vgl_v`` and ``vsw_v`` at each
       corner. Row ``dnl``.
   * - R11
     - A lower gate bias alone leaves about 20 nA a leg at fast, half of it from the
       switches, and twins placed straight on the bus add 20 to 30 pF at code 255.
     - serious
     - A twin on every leg except the terminations, on both rails, fitted from the leg's
       simulated excess at tt and fast, behind rhigh. C_f sized again (3.0 pF) and the
       loop bench rerun. The twins' resistor is 50 kOhm rather than 250 kOhm, because
       250 kOhm left a 400 ns tail after a full-scale step (design note "Settling tail from
       the leakage twins, and the feedback capacitor").
     - Bench ``ladder`` at fast, row ``dnl`` at fast, rows ``pm_high`` and ``pm_low``.
       The low-range DNL at fast is a single run of bench ``dnl`` with ``--at
       low_range=1``, outside CI.
   * - R12
     - A calibration start with MODE high at reset release, or with MODE and CAL_START
       raised in one clock, runs an 8-bit search over the dual-mode outputs.
     - serious
     - Refuse the start on the MODE pin as well as its register.
     - Cases ``mode_and_start_at_reset_release``, ``mode_and_start_same_clock`` and
       ``mode_synchroniser_late`` of the controller's self-checking testbench (note on the
       controller synchronisers), and cases ``mode_with_start``,
       ``mode_after_start_across_clock_edge`` and ``dual_mode_start_at_reset_release`` of
       the search bench.
   * - R13
     - A CAL_START edge inside the setup window can set BUSY while the state stays idle,
       and the controller then refuses everything until reset.
     - serious
     - Two-flop synchronisers, synchronous reset release, BUSY decoded from the state.
     - Cases ``start_at_clock_edge`` and ``start_synchroniser_split`` of the controller's
       testbench, a check of BUSY against the state after every clock of every case, and
       the reset test (row ``reset_test``). Icarus has no setup window, so the split is
       forced on the synchroniser's flops rather than produced by a late edge. Case
       ``edges_on_clock_edge`` of the search bench puts host edges on clock edges, where
       the split cannot be produced either.
   * - R14
     - At tt the gate current left code 0 about 18 mV low, the trim scaled the range up,
       and calibrated code 255 needed 1.03 to 1.05 V under a 1.08 V supply.
     - serious
     - The gate current is cancelled (R9 to R11). Calibrated code 255 must stay 0.1 V
       under VDD at 1.08 V.
     - The step and headroom benches at the calibrated trim at each corner with a 1.08 V
       supply, outside CI (``make crossings``, recorded in the note on the crossings): 104
       to 129 mV of headroom with no mismatch. Over 20 seeds (``cal_step``) the worst seed
       has 84 to 99 mV, which stands in the pending list.
   * - R15
     - The supply bench toggled the channels in antiphase between codes 0 and 15. Both
       stepping 14 to 15 drew 397.6 uA at tt.
     - serious
     - The bench takes that pattern. The buffers' class-A sinks are halved.
     - Row ``supply_current`` (bench ``idd``).
   * - R16
     - VG had no wire resistance. About 4 Ohm of shared dump bus adds about 1 mV at the
       victim's output, and the bench never put the victim at code 0.
     - serious
     - VG is a star of dump, sink and tap wires with estimated resistance, and the
       regulator senses at the buffer taps. The victim is held at codes 0 and 15.
     - Row ``crosstalk`` (bench ``xtalk``).
   * - R17
     - Benches that could not show what they claimed: the loop bench read the bus from the
       first AC point, the 10 pF loads were kit MIMs, the comparator bench cancelled its
       own kickback, the top bench printed its figure without a clean calibration, and
       the bench reference flowed before the supply rose.
     - serious
     - The bus checked on an operating point, now the one each AC run keeps, fixed 10 pF
       loads, VIN of the comparator through the real buffer and feedback network, the
       figure only after a clean CAL_DONE, a reference that ramps with the supply.
     - Each bench as mended, in CI (``loop``, ``step``, ``cal``, ``top``), and bench
       ``comparator`` outside CI.
   * - R18
     - The search bench read model parameters that an earlier commit's model runs had
       written, so no change of a block, and no planted circuit fault, reached it.
     - serious
     - The block runs and the fit are product code (``mistrim/model_runs.py``) that the
       model, search and model INL benches call. The search bench runs at tt, slow and
       fast and fits its model in the same run.
     - Row ``search_bench`` at three corners, and the planted fault
       ``comparator_input_finger_short``, which the search bench catches at all three.
   * - R19
     - The trim runs out. Over 20 seeds the search ends at trim 14 to 15 at fast, and the
       calibrated ranges top out short of 0.95 and 0.60 V at slow.
     - serious
     - A fifth trim bit, with every share built from one unit finger so that each step is
       within 0.12 of a step at the three corners (note on the trim steps; the mirror's block
       runs of the model bench give the smallest step as 0.95, 0.88 and 1.00 of a step at tt,
       slow and fast); the controller takes five trim steps and the model fits five weights
       from the mirror's runs. The low range covers its span after calibration. The high
       range's nominal ends are not made wider: the ratio error of R25 spreads both calibrated
       ends by more than the headroom at 1.08 V leaves room for, so it stands in the pending
       list behind R25.
     - Row ``trim_margin`` (cal bench, 20 seeds at every corner: 2 to 15 steps); rows
       ``cal_code0_low`` and ``cal_code255_low`` (met) and ``cal_code0_high`` and
       ``cal_code255_high`` (pending), from codes 0 and 255 read after each search in the cal
       bench; the search bench and the controller testbench at trims 2 and 29; ``make
       crossings``, whose calibration runs at slow and the three 1.08 V crossings give the trims
       there and the buffer's gain at the calibrated code 255 (headroom bench).
   * - R20
     - The model's comparator offset was fitted with VIN from an ideal source, +1.06 mV at
       tt, where the comparator bench behind buffer A gives -0.59 mV, and an unmeasured
       decision was marked with -1.
     - serious
     - The comparator's block run drives VIN through buffer A and its network and ramps
       VTGT, and its marker is 1e30. The fitted offset is -0.35, -0.35 and -0.55 mV at tt,
       slow and fast.
     - Benches ``model`` and ``search_tb``. The datasheet quotes the comparator bench's
       offset only.
   * - R21
     - The model's trim law was the drawn ratio, and at tt its searches ended at trim 12
       where the transistors end at 14.
     - serious
     - The mirror's block run covers every trim code and the fit takes the law from it.
       With the fitted law the model's search at tt ends at trim 14, code 48, as the
       calibration bench on transistors does, so the trim step made the difference. The
       calibration run with a longer settle before the strobe was not made.
     - Benches ``model`` (trim law figures) and ``search_tb`` at three corners.
   * - R22
     - The supply current is taken at the reset trim and holds no controller current.
     - moderate
     - The supply bench runs dual mode with both channels stepping between codes 14 and 15,
       in the high and in the low range, at the highest trim that the calibration reaches at
       tt over its 20 seeds (23 with the five-bit trim), with the flow's power estimate of the
       controller (22.2 uA) drawn from VDD. The row takes the larger range. At trim 23 the
       current first came to 406.8 uA; the trim's nMOS reference now runs at 5 uA and the VG
       regulator's standing current at 9.6 uA (note on the supply current at the highest trim).
     - Row ``supply_current`` (idd bench), which prints both ranges and 8-bit mode.
   * - R23
     - The low range divides I_L by four, so the buffer's share of its DNL grows four times,
       and with mismatch at fast it went non-monotonic (largest DNL up to 1.065 LSB).
     - blocking for the low range
     - I_L is the same in both ranges. The range pin switches a second feedback leg with its
       own 4 pF across R_f at the bus end and two more ground-leg units, and turns the buffer's
       class-A sink off in the low range (note on the low range).
     - Rows ``dnl_low`` and ``dnl_low_backward`` (dnl bench in the low range, 20 seeds at
       fast) in CI; ``make dnl-low`` at tt and slow outside CI; ``pm_low``, ``settle_low``,
       ``crosstalk`` with both channels low, and ``supply_current`` in both ranges; the
       ``range_change`` bench, run once.
   * - R24
     - The calibration rows see no noise, while ``.noise`` puts 2.4 to 3.2 mV at 3 sigma at
       OUTA and the comparator.
     - serious
     - A seeded noise source in series with the cal bench's VTGT source. Not built yet. With
       the error without noise printed beside it the bench would run each search twice, about
       103 more CPU minutes, which would bring CI from 42 to about 55 minutes.
     - None yet. Row ``calibration_noise`` of the pending list.
   * - R25
     - A one-point calibration multiplies the ratio error between (1 + R_f/R_g) VG and
       I_L R_f, about 30 mV sigma at code 255.
     - serious
     - The ratio error budgeted at 0.2 % sigma. Built in part: the VG regulator's offset is
       0.39 to 0.44 mV sigma and the VG reference source is a stacked pair of four times the
       area (note on settling after calibration). The rest of the budget is not met.
     - Rows ``cal_code0_high`` and ``cal_code255_high`` (pending), and the pending list.
   * - R26
     - At ff, 1.08 V, 85 C, high-trim seeds put code 255 22 mV under VDD; steps to and
       from it missed 0.5 LSB (1.14 LSB).
     - serious
     - Lower-offset VG regulator, stacked VG source, wider output pMOS.
     - ``settle_calibrated`` (``signoff/fast_low_supply.toml``); ``make calibrated-steps``.
   * - R27
     - Calibrated cold, the held trim put code 255 29 to 47 mV under VDD at 85 C and
       1.08 V; host steps missed 0.5 LSB.
     - serious
     - Plain-diode trim reference, replica-gated trim cascode, NB-sensing start-up.
     - ``settle_held_trim`` (``make held-trim``).
