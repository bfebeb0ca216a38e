Design review
=============

The plan was broken on paper before any circuit was drawn. Each finding below is a concrete failing
case, the change made to the plan, and the run or test that covers it in this repository. Where that
run is not built yet, the table says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_hot the MIM bank grows 10 % while the MOS varactor range and the control window shrink,
       so with a 1.8 % band step and a 2.4 % varactor range adjacent bands overlap by only 9.5 %.
     - Blocks the overlap row
     - Varactor range of at least 3.2 % per band at typical, band step of at most 1.8 % on every code
       transition, pump current lowered to 150 uA to hold the loop gain.
     - ``vco`` bench (``overlap_pct``) at every corner. The crossings run is not built yet.
   * - R2
     - One count in 128 is 0.78 % of frequency, coarser than the band overlap, so the band search can
       keep a band whose lock voltage lies above the control window.
     - Blocks lock over part of the reference range
     - Window comparators at 0.3 and 0.7 of vdd step the band toward the centre 0.5 us into ACQUIRE,
       at most twice, then CAL_FAIL.
     - ``vwin`` block is built. The model sweep of the reference from 191 to 199 MHz is not built yet.
   * - R3
     - The calibration counter sampled fb on clk_half aliases. At fb = 2 clk_half every sample sees the
       same phase and counts nothing.
     - Blocks Ibias calibration
     - Counters clocked by fb, window opened through a synchroniser, result returned by request and
       acknowledge. The flow times fb at 320 MHz.
     - Logic bench cases at fb = 2 clk_half +/- 1 % and 312 MHz, flow slack on fb. Not built yet.
   * - R4
     - A watchdog on fb is too slow while the prescaler free-runs at 125 MHz. The flag comes 9.6
       reference periods after the last edge.
     - Blocks the loss row
     - Watchdog on fb2, counting both edges of clk_half, threshold 5 cycles.
     - div8 gives the fb2 tap (``benches/div8.sp``). Model loss cases and the logic case at 625 MHz are
       not built yet.
   * - R5
     - Until the loss flag rises, dn stays set and pulls vctrl to the pump's floor, so the holdover
       frequency falls by about 2 %.
     - Degrades holdover
     - Detector guard in LOCKED holds the pump off after a second fb edge with dn still set.
     - Guard case in ``benches/pfd_cp.sp``. The model and pump bench cases at ss_hot are not built yet.
   * - R6
     - With div_en low nothing clocks the watchdog, so a missing reference is never flagged, and a
       reference stopped high in bypass keeps the output high.
     - Blocks the loss flag and mode rules
     - div_en resets to 1 at the middle Ibias code, mode pins are also synchronised on fb2, and
       ref_loss clears the gate's reference branch.
     - Output gate case with the reference stopped high in ``benches/outgate.sp``. The model cases are
       not built yet.
   * - R7
     - A reset 100 ps into a clk4 high phase drops the enables before the gate closes and leaves a
       150 ps pulse.
     - Blocks the output pulse row
     - The gate returns pll_on and ref_on, the oscillator and divider stay on while pll_on is high, and
       reset never clears the gate's flops.
     - ``outgate`` returns pll_on and ref_on. The output bench with reset cases is not built yet.
   * - R8
     - A binary search never counts its last code, so a part whose code 0 fits and one where nothing
       fits both end at code 0, and an outage in BAND_SEARCH leaves a wrong band frozen.
     - Blocks the calibration failure case
     - A sixth count of the chosen code, end codes counted, a lost reference discards the open count,
       ACQUIRE bounded.
     - Logic bench cases. Not built yet.
   * - R9
     - An NMOS current source with vctrl on its source runs out of headroom near mid-rail at ss_hot,
       so Idc stops following vctrl.
     - Breaks the divider tracking
     - PMOS current source with R1 to vss, held by a rail-to-rail OTA, mirrored through an NMOS
       mirror.
     - ``benches/div4_ctrl.sp`` (``idc_error_pct``, a goal of 10 %). The div4 row at 3 vdd/4 waits
       for the drawn divider.
   * - R10
     - A constant-gm pump current goes as 1/(mu R^2), so with the oscillator gain's own spread the
       crossover reaches 6.2 MHz at ss_hot.
     - Degrades margin
     - Icp set by vdd over an rppd matched to the filter resistor, so Icp R holds within 5 %.
     - Pump current printed by the ``loop`` bench at each corner. The model's crossover print is not
       built yet.
   * - R11
     - C2 left out the node's own load, about 0.95 pF, which cut the phase margin to 49 degrees.
     - Degrades margin and model agreement
     - C1 is 14 times vctrl's total capacitance and the drawn C2 is the remainder.
     - ``loop`` bench prints the load on vctrl from an .ac run (``vctrl_load_pf``). It measured
       0.85 pF, so C1 became 13.6 pF and the drawn C2 0.1 pF (``doc/notes/lpf-node-load.md``).
   * - R12
     - The transistor loop with re-characterisation needs about 39 minutes a corner, more than 30.
     - Blocks the lock rows by time-out
     - Loop run cut to 0.4 us started near lock, characterisation limited to the preset.
     - CPU time of the ``loop`` bench at tt, recorded in ``doc/notes/loop-cpu-time.md``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A part calibrated and locked at -40 C and warmed to 125 C keeps its Ibias and band codes.
       Coil loss and the divider's drift move the lock point by more than the margin that ACQUIRE
       leaves to the window's edge.
     - Can lose the clock after a temperature sweep
     - The div4 bench and the model's locked loop must run at each temperature extreme with the codes
       calibrated at the other, in the same process corner, and report the worst.
     - Not built yet. Listed in ``signoff/pending``.
   * - S2
     - In bypass, a reference restarting 0.1 ns before ref_loss rises is cut to a 0.1 ns pulse by an
       immediate clear of the reference branch.
     - Breaks the output pulse row
     - On ref_loss the gate first freezes the reference branch's present level and drives it low only
       after a delay of at least 0.5 ns.
     - Restart case in ``benches/outgate.sp``. The output bench sweep across the flag's edge is not
       built yet.
   * - S3
     - With a divider that does not oscillate, fb never clocks the calibration counter, no result is
       returned and the sequencer waits forever without cal_fail.
     - Blocks the calibration failure case
     - A timeout on clk_half takes the count as zero 16 cycles after the window closes, which leads to
       CAL_FAIL.
     - Stopped-fb case in the logic bench. Not built yet.
