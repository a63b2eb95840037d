Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who
were given only the requirements and the plan. They worked concrete cases by hand (linear
and square-law ladder models, two-pole settling models) and ran no circuit simulation. A
second reading of the plan added case S1. Each finding below has been fixed in the plan,
and no limit of the specification was eased.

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
     - Row ``dnl`` (bench ``dnl``), which also prints ``vl_v``. The layout is not drawn yet,
       so the bench runs on the schematic ladder. One run takes 5 to 9 minutes, so it runs
       outside CI (``make dnl``) and the row stands pending.
   * - R2
     - Every voltage is a mirror current times an rppd resistance. At the slow corner
       code 255 sits at 1.037 V under a 1.08 V supply, where the class-A output has 49 to
       57 dB of gain, so codes 251 to 255 lose up to 1.2 LSB. The fast corner cannot reach
       0.95 V.
     - blocking
     - A 4-bit range trim on the mirror ratio, searched before the code. Its reset value
       sits 6.25 % low, and the DNL row is measured at that value. Buffer B rests in its
       low range in 8-bit mode.
     - Bench ``dnl`` at the slow corner (outside CI). The code-255 gain check at ff,
       1.08 V, 85 C and rppd +10 % is not run yet.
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
       noise estimate from ``.noise`` is not made yet.
   * - R5
     - Controller sequences end with a silent wrong result: a start in dual mode, an
       update during step 3, IREF arriving after the start, a target out of range.
     - serious
     - Mode, range and host updates held while busy, a held update applied last, a start
       taken only in 8-bit mode, CAL_ERR on a refusal or a result of 0 or 255, a 20 us
       bias wait after reset, and RST_N aborts.
     - One case each in the controller's Icarus testbench (``tb/controller_tb.sv``). The
       self-checking bench around the Verilog-A model is not built yet.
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
     - The timed run and the wall time of CI are recorded in the README.
   * - S1
     - A CAL_START given during the 20 us bias wait was either remembered or dropped,
       depending on the reading of the plan, and BUSY was undefined during the wait. If
       it is dropped, the host waits for a CAL_DONE that never comes.
     - serious
     - A start received during the wait is remembered, BUSY rises at once, and the search
       begins when the wait ends.
     - Case "start 5 us after reset" of ``tb/controller_tb.sv``, and bench ``top``, which
       requests calibration 2 us after reset.
