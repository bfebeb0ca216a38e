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
     - ``vco`` bench (``overlap_pct``) at every corner, and ``make crossings`` at ss_bcs and ff_wcs
       (``doc/notes/crossings.md``), where every oscillator row is met in the run of 85a61b1
       (``vco_fmin`` 6.078 GHz at ss_bcs, ``vco_fmax`` 6.408 GHz at ff_wcs).
   * - R2
     - One count in 128 is 0.78 % of frequency, coarser than the band overlap, so the band search can
       keep a band whose lock voltage lies above the control window.
     - Blocks lock over part of the reference range
     - Window comparators step the band toward the centre 0.5 us into ACQUIRE, at most twice, then
       CAL_FAIL. They first sat at 0.3 and 0.7 of vdd and now at 3/8 and 5/8 (S1).
     - Model cold starts from 191 to 199 MHz in 1 MHz steps at every corner in the ``model`` bench, with
       the locked-window rule counted in ``rule_violations``. Logic bench cases ``acquire_band_step``,
       ``no_band_fits_slow`` and ``no_band_fits_fast``.
   * - R3
     - The calibration counter sampled fb on clk_half aliases. At fb = 2 clk_half every sample sees the
       same phase and counts nothing.
     - Blocks Ibias calibration
     - Counters clocked by fb, window opened through a synchroniser, result returned by request and
       acknowledge. The flow times fb at 320 MHz.
     - Logic bench cases ``fb_plus_1pct``, ``fb_minus_1pct`` and ``fb_312mhz``. The flow's slack on fb
       is
       not built yet.
   * - R4
     - A watchdog on fb is too slow while the prescaler free-runs at 125 MHz. The flag comes 9.6
       reference periods after the last edge.
     - Blocks the loss row
     - Watchdog on fb2, counting both edges of clk_half, threshold 5 cycles.
     - Model loss cases at codes 0, 16 and 31 and in bypass in the ``model`` bench (``loss_periods``).
       Logic bench cases ``fb2_fastest_191`` and ``loss_code0``, ``loss_code16``, ``loss_code31``.
   * - R5
     - Until the loss flag rises, dn stays set and pulls vctrl to the pump's floor, so the holdover
       frequency falls by about 2 %.
     - Degrades holdover
     - Detector guard in LOCKED holds the pump off after a second fb edge with dn still set.
     - Guard cases in ``benches/pfd_cp.sp`` at tt and ss_hot (droop 54 and 42 mV). Model loss cases on
       both clk_half phases in the ``model`` bench. The guard measurements
       (``benches/measure/pfd_cp.ngspice``) are tested on stand-ins in
       ``tests/test_deck_pump_output.py`` (``test_pfd_cp_guard_with_reference_stopped_*``).
   * - R6
     - With div_en low nothing clocks the watchdog, so a missing reference is never flagged, and a
       reference stopped high in bypass keeps the output high.
     - Blocks the loss flag and mode rules
     - div_en resets to 1 at the middle Ibias code, mode pins are also synchronised on fb2, and
       ref_loss clears the gate's reference branch.
     - ``output`` bench case 10 to 00 with the reference stopped high. Model loss cases in disabled mode
       and bypass. Logic bench cases ``no_reference``, ``loss_disabled``, ``loss_bypass``,
       ``loss_to_disabled`` and ``loss_to_bypass``.
   * - R7
     - A reset 100 ps into a clk4 high phase drops the enables before the gate closes and leaves a
       150 ps pulse.
     - Blocks the output pulse row
     - The gate returns pll_on and ref_on, the oscillator and divider stay on while pll_on is high, and
       reset never clears the gate's flops.
     - ``output`` bench reset case and the 01 to 00 and 01 to 10 changes 100 ps into a clk4 high phase,
       with clk4 stopping only after pll_on falls (row ``output_pulse``). Logic bench cases
       ``mode_changes`` and ``reset_in_*``.
   * - R8
     - A binary search never counts its last code, so a part whose code 0 fits and one where nothing
       fits both end at code 0, and an outage in BAND_SEARCH leaves a wrong band frozen.
     - Blocks the calibration failure case
     - A sixth count of the chosen code, end codes counted, a lost reference discards the open count,
       ACQUIRE bounded.
     - Logic bench cases ``no_code_fits_slow``, ``no_code_fits_fast``, ``loss_ibias_cal``,
       ``loss_band_search``, ``loss_acquire``, ``loss_locked``, ``loss_cal_fail`` and ``loss_flapping``.
   * - R9
     - An NMOS current source with vctrl on its source runs out of headroom near mid-rail at ss_hot,
       so Idc stops following vctrl.
     - Breaks the divider tracking
     - PMOS current source with R1 to vss, held by a rail-to-rail OTA, mirrored through an NMOS
       mirror.
     - ``benches/div4_ctrl.sp`` (``idc_error_pct``, a goal of 10 %), its tracking measurement tested
       on stand-ins in ``tests/test_deck_dividers.py``. The div4 row at 3 vdd/4 waits for the drawn
       divider.
   * - R10
     - A constant-gm pump current goes as 1/(mu R^2), so with the oscillator gain's own spread the
       crossover reaches 6.2 MHz at ss_hot.
     - Degrades margin
     - Icp set by vdd over an rppd matched to the filter resistor, so Icp R holds within 5 %.
     - The ``model`` bench prints ``crossover_mhz`` and ``phase_margin_deg`` at each corner from the
       measured pump current, gain, filter and vctrl load.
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
     - The div4 bench and the model's locked loop run at each temperature extreme with the codes
       calibrated at the other, in the same process corner. The window comparators moved to 3/8 and
       5/8 of vdd, so a lock that ACQUIRE accepts leaves room for the oscillator's drift
       (``doc/notes/model-temperature.md``). The divider's tail current now follows Idc through a
       replica bias, so at a held code the ring drifts 8 % between -40 and 125 C at ss where it drifted
       19 %, and the trim at ss and -40 C finds a running code (``doc/notes/div4-cross-temperature.md``).
     - ``div4`` bench at every corner (rows ``div4_fmin_cross`` and ``div4_fmax_cross``, the choice
       of runs by temperature tested on stand-ins in ``tests/test_deck_dividers.py``) and the
       ``model`` bench's cross-temperature cases (row ``xtemp_failures``, figure
       ``xtemp_margin_mv``, a bench of their own, ``model_xtemp``, in the run of 85a61b1),
       ``tests/test_modelbench.py``. In the sign-off run of 4fb585a
       ``xtemp_failures`` was 0 at every corner and the divider's rows were missed at ss_hot, where the
       trim at -40 C found no running code. In the CI run of 85a61b1, with the replica bias, the
       divider's rows are met at every corner (2.9 and 7.1 GHz at ss_hot), and ``xtemp_failures`` is 5
       at ss_hot and 3 at ff_cold, because with the bias block's current the DAC's 32 codes no longer
       span the ring's drift between -40 and 125 C. The DAC's reference of D1 below brings it to 0.
   * - S2
     - In bypass, a reference restarting 0.1 ns before ref_loss rises is cut to a 0.1 ns pulse by an
       immediate clear of the reference branch.
     - Breaks the output pulse row
     - On ref_loss the gate first freezes the reference branch's present level and drives it low only
       after a delay of at least 0.5 ns.
     - ``output`` bench restart sweep of 15 offsets across ref_loss's rising edge (row
       ``output_pulse``), which catches the planted early clear. The pulse and runt measurements
       (``benches/measure/outgate*.ngspice``) are tested on stand-ins in
       ``tests/test_deck_pump_output.py`` (``test_outgate_*``).
   * - S3
     - With a divider that does not oscillate, fb never clocks the calibration counter, no result is
       returned and the sequencer waits forever without cal_fail.
     - Blocks the calibration failure case
     - A timeout on clk_half takes the count as zero 16 cycles after the window closes, which leads to
       CAL_FAIL.
     - Logic bench case ``fb_stopped``, which ends in CAL_FAIL.

Review of the first loop
------------------------

The first transistor loop was read again with its netlists, benches, runs and logs, against a
cycle-by-cycle integration of a charge-pump loop from the bench's own figures. Each row below was
checked by recomputation or by a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The loop bench copied the reference period from its own open-loop feedback period, so the loop
       removed a phase step but never a frequency error. Held at 195.000 MHz the preset is about
       700 ppm off at tt.
     - Hides acquisition
     - The reference runs at exactly 195 MHz. The open-loop run only places the first edge, and the
       preset's error is printed in ppm.
     - ``loop`` bench at every corner prints ``frequency_error_ppm`` of the preset and removes it with
       the phase step (``tests/test_loopmeas.py``).
   * - L2
     - The tt loop overshot to -79 ps near cycle 20 and was still decaying with R C1 (218 ns) at the
       end of the run, because vctrl moved from 0.534 V to 0.551 V while the varactor gates settled.
     - Weakens the lock and agreement figures
     - The loop starts from a settled oscillator and runs for several R C1. The mean of the last 20
       errors is printed as the static error.
     - ``loop`` bench settling run: ``lock_error_ps`` and ``static_error_ps`` at every corner, started
       from the settled chain (``doc/notes/loop-settled-start.md``). ``make loop-full`` at tt, ss_hot
       and ff_cold (``doc/notes/loop-full.md``) and ``doc/lock_transient.png``.
   * - L3
     - The whole transistor loop took 21 to 44 CPU minutes a corner and timed out in CI.
     - Blocks every lock row by time-out
     - The specification's two runs in CI: a settling run with behavioural oscillator and dividers
       fitted at the corner, and ten or more cycles on transistors alone started in lock. The whole
       transistor loop is a make target with recorded results.
     - The ``loop`` bench in the two-run form in CI at every corner, ``make loop-full`` for the whole
       transistor loop, and the CPU times in ``doc/notes/loop-cpu-time.md``.
   * - L4
     - The oscillator bench read the frequency 1.4 to 3.2 ns after the kick, before the varactor gates
       had settled (0.2 % low), at two control voltages a band.
     - Biases the coverage rows and the model
     - Steady state, five or more points a band, gain per band printed.
     - ``vco`` bench at tt, ss_hot and ff_cold: every point starts from the running state and is
       repeated until the slow nodes settle, five points a band, ``gain_b*_mhz_per_v`` printed
       (``benches/vco_tuning.py``, ``tests/test_vco_bench.py``, and the period count, swing and
       tuning table on stand-ins in ``tests/test_deck_dividers.py``). The model bench measures the
       tuning curves the same way. ``doc/tuning_curves.png``.
   * - L5
     - The coil's series resistance had no temperature coefficient, so Q was 10 at both temperature
       extremes.
     - Hides the hot corner's loss
     - The top metal's temperature coefficient on the coil's resistance.
     - ``analog/coil.spice`` carries tc1 = 3.8e-3/K, the TopMetal2 coefficient of the SG13G2 process
       specification (section 2.13), so Q is 13.4 at -40 C and 7.3 at 125 C. ``vco``, ``div4``,
       ``pump``, ``model`` and ``loop`` benches at ss_hot and ff_cold.
   * - L6
     - The divider bench reported the ends of its 5.0 to 7.5 GHz sweep at mid-rail only.
     - Hides the real margin
     - Sweep to failure at both ends, at the window's ends and mid-rail, worst reported.
     - ``div4`` bench sweeps outward until division fails at vdd/4, vdd/2 and 3 vdd/4, driven no harder
       than the oscillator's smallest swing, and reports the worst edges.
       The oscillator's tail was strengthened so that its smallest swing (row ``vco_swing``, 0.258 V at
       ss_hot) stays above the bench's 0.25 V drive (``doc/notes/vco-swing-hot.md``). The low edge lies
       below the bench's 1.8 GHz floor at every corner, so ``fmin_ghz`` is an upper bound. The edge
       search, division check and worst over the window are tested on stand-ins in
       ``tests/test_deck_dividers.py``.
   * - L7
     - With 32 counting cycles one count is 1.56 % and a code step 3 %. At 199 MHz and tt a search
       that keeps a bit below 64 counts ends on code 15, whose check count reads 62 (-3.1 %) in about
       40 % of starts, so a good part fails calibration.
     - Blocks lock at the top of the reference range
     - The chosen code and its neighbour across the target are both counted and the nearer is kept.
       The fit is half a code step plus one count.
     - Logic bench cases ``calibration_199_phase0`` to ``3``, ``calibration_191_phase0`` and ``1`` and
       the cold starts at 191, 195 and 199 MHz. Model cold starts from 191 to 199 MHz in 1 MHz steps in
       the ``model`` bench (``lock_time_us``).
   * - L8
     - With a fixed watchdog threshold the slowest free-running code (fb2 at 203 MHz at tt, 184 MHz at
       ff_cold) flags a loss after 7.8 and 8.7 reference periods at 199 MHz.
     - Blocks the loss row at slow codes
     - The threshold follows the code in use, from its calibration count.
     - The watchdog measures the fb2 rate of the code in use against clk_half and sets its limit from
       it. Logic bench cases ``loss_code0``, ``loss_code16``, ``loss_code31``, ``code_jumps_191`` and
       ``fb2_fastest_191``. Model loss cases at codes 0, 16 and 31 in every state and mode in the
       ``model`` bench (``loss_periods``).
   * - L9
     - The DAC's top code gives 1.5 times the current of code 16. A drawn divider that free-runs
       below about 0.7 of its schematic speed reaches 199 MHz at no code, and every start fails
       calibration.
     - Blocks lock once the divider is drawn
     - The divider was extracted first. Its ring free-ran at 0.86 to 0.89 of the schematic's speed
       (``doc/notes/div4-layout.md``). The DAC now takes 1.25 uA a finger on a base of 35 fingers, so
       the calibrated codes of ss_hot and ff_cold sit either side of code 16 while code 31 stays below
       the current at which the drawn ring stops at ss_hot.
     - ``chain`` bench at every corner on the extracted divider (the free-running table over all 32
       codes), ``div4`` bench (``own_code``), the ``model`` bench's calibrated code and the ``loop``
       bench's preset code at every corner (``doc/notes/div4-in-loop.md``).
   * - L10
     - At ss_hot with vctrl at mid-rail the free-running divider swings only 0.13 V at code 28 and sits
       still at codes 24 and 31, so a search that reads a dead code as slow climbs further.
     - Blocks calibration once the target moves up
     - The model's divider law carries any dead region from the parameter runs, and the search ends
       in a fit or CAL_FAIL. A wider tail source, a higher hold level and wider clocked tails revived
       the top codes at ss_hot but stopped the ring at fast and hot
       (``doc/notes/div4-tail-headroom.md``). The clocked tails' gates are now AC-coupled and biased
       from a replica of the tail stack at 2.5 Idc, with one tail source a clock phase
       (``doc/notes/div4-cross-temperature.md``).
     - Logic bench cases ``dead_codes_high`` and ``dead_codes_above_target``. The ``model`` bench's
       free-running table reads 0 for a code that gives no count. ``chain`` bench on the extracted
       divider at every corner, where all 32 codes start from the operating point.
   * - L11
     - With the real chain at ss_hot, code 16 gave clk4 42 rising edges in 50 ns where 99 were due,
       and the free-running ring's start-up with div8 attached depended on numerical asymmetry.
     - Blocks calibration at ss_hot
     - c2c rebuilt as two DC-coupled differential stages ahead of the inverters, with a duty loop that
       settles within the calibration's 80 ns (``doc/notes/c2c-small-swing.md``). div8 is unchanged.
     - ``chain`` bench at every corner (row ``chain_miscount``, every running code counted from a 10 mV
       kick, ``tests/test_deck_chain.py``). ``c2c`` bench driven by the divide-by-4 and ``div8`` bench
       clocked by c2c. The ``model`` bench counts all 32 codes through the chain.
   * - L12
     - At ff_cold the ring on one shared tail source has a second stable state, latches 1 and 3
       taking the whole current with both outputs low, which a start from 0 V reached at codes 0, 3
       and 16.
     - Stops the divider at power-up
     - One tail source a clock phase, so latches 1 and 3 draw no more than their own source gives
       (``doc/notes/div4-cross-temperature.md``).
     - ``div4`` bench at every corner (row ``div4_start``, at most 80 ns, ``doc/notes/div4-start.md``):
       the extracted ring at code 16 starts 0.97 to 1.56 ns after the latched state is let go and
       30.5 to 42.4 ns after a 1 ns ramp from 0 V (``signoff sim`` runs of 3eb0889 at tt, ss_hot,
       ff_cold, ss_hot_bcs and ff_cold_wcs). A scratch copy with the two tail sources joined stays
       latched from both starts at ff_cold. ``tests/test_deck_dividers.py`` checks the measurement.

Changes after the review of the first loop
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The pump cut its output cascode gates and its dummy follower while disabled. Enabled half a
       reference period before the first edge, the dummy node was still at 0.26 V against 0.57 V on
       vctrl, and the first detector edge pulled vctrl down 37 mV where a 150 ps lead raises it
       27 mV. The transistor loop then lagged the model by two cycles (24.8 % at tt), and a pump
       re-enabled after a lost reference would kick the oscillator by about 3,000 ppm.
     - Breaks the model agreement row and disturbs the return from holdover
     - The pump stays biased with its dummy at vctrl. The detector's enable alone holds up and dn
       low, which leaves vctrl at high impedance, and the pump loses its ``en`` port
       (``doc/notes/cp-enable-settling.md``).
     - ``loop`` bench transistor run at every corner (row ``model_agreement``,
       ``doc/notes/model-agreement.md``) and the ``pfd_cp`` bench.

Review of the drawn divider and the whole IP
--------------------------------------------

The landed IP with its drawn divider was read again with its benches, logs and a clean-clone CI run.
The rows below are the findings taken up so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The Ibias DAC took its reference from the constant-gm current, which rises 1.7 to 1.8 times
       from -40 to 125 C where the ring needs 10 to 12 % more. Through the real chain the targets lay
       beyond code 31 with ss devices, wcs passives, 1.14 V and -40 C and below code 0 with ff, bcs,
       1.26 V and 125 C, and ``xtemp_failures`` was 5 at ss_hot and 3 at ff_cold.
     - Blocks calibration at the range's ends
     - The DAC's reference is one constant-gm unit and three fingers of the vdd/2 over Rb mirror (48 uA
       at tt, ``analog/bias.spice``), into a 40-finger diode (``analog/div4_ctrl.spice``); base, legs
       and code step are unchanged. Of the mixes tried on block runs at the 16 extremes of process,
       supply, temperature and passives, one part in five of constant-gm spreads the ring's need over
       its reference least, 1.34 times (``doc/notes/div4-reference.md``). The div4 benches take the
       bias block's current.
     - Chain bench, new figure ``span_margin_codes`` (row ``div4_dac_span``, at least 3), at the corner's
       temperature and by search at the other extremes, at tt, ss_hot, ff_cold and the four crossings:
       8 to 14 codes beyond each target, no miscount (``doc/notes/div4-reference.md``); the span's
       scan and search tested on stand-ins in ``tests/test_deck_chain.py``. Model bench at ss_hot:
       ``xtemp_failures`` 0.
   * - D2
     - Leaving STANDBY for locked mode went straight to BAND_SEARCH with the Ibias code of the last
       calibration, so a part that idled in bypass or disabled mode through a temperature change
       locked with a stale code.
     - Can lose the clock after idling
     - Leaving STANDBY for mode 01 runs IBIAS_CAL (about 3 us, the oscillator already off) before the
       band search (``rtl/ctrl_sequencer.sv``).
     - Logic bench case ``standby_recalibration`` (``python3 tb/run.py``): the free-running table moves
       by four codes in STANDBY, then mode 01 must run IBIAS_CAL and lock at the new code 20. It passes,
       and fails twice on the sequencer of a89a9fe (no IBIAS_CAL, lock at code 16).
   * - D3
     - The oscillator rows were judged from vdd/4 to 3vdd/4, but ACQUIRE accepts a lock only between
       the window comparators' trips near 3/8 and 5/8 of vdd. Between the trips adjacent bands
       overlapped by 24, 12 and 40 % at tt, ss_hot and ff_cold, and at the passive crossings band 0
       reached only 6.361 GHz and band 7 no lower than 6.136 GHz, so a 199 or a 191 MHz reference
       ended in CAL_FAIL.
     - Blocks lock over part of the reference range
     - The oscillator bench finds the trips from the comparators' own sweep and prints coverage and
       overlap between them (locked rows ``vco_fmin_window``, ``vco_fmax_window`` and
       ``vco_overlap_window``). Four bank bits and diode-referenced varactor biases, with E1.
     - ``vco`` bench at the five sign-off corners, as E1.
   * - D4
     - CI took 108 minutes of its 120 on one machine. On a second 8-core machine it failed after
       2 h 46 min, when the planted DAC fault's rerun of the model bench passed signoff's 60 minutes
       for a fault. The model and cross-temperature benches measured the same blocks at the corner's
       own temperature, the two configurations ran one after the other, and every fault waited for
       the slowest bench.
     - Blocks every landing by time-out
     - Cross-temperature cases inside the model bench, beside the corner's runs. The DAC fault caught
       in CI by the ``div4_ctrl`` bench, and through the model's lock time at a release. The drawn
       divider's configuration beside the loop's, its bench at its own temperature. Shorter preset
       counts, pump ripple run and oscillator settling (``doc/notes/ci-time.md``).
     - Clean-clone CI run of 16f31a6 beside three whole-loop runs (``doc/notes/ci-time.md``): 88
       minutes and about 500 CPU minutes against about 783, the faults in 220 s, three of three caught.
       Its div4 and outgate benches passed their time-outs under a load of 14 to 17 on 8 cores, which
       the model bench's two workers and the loop configuration's six cores now avoid. A clean-clone run
       of a89a9fe, with the divider's tail sources redrawn in 8 um fingers (131 extracted MOSFETs
       against 236), passed in 67 minutes and about 380 CPU minutes, and one of 91279a3 in 3750 s. A
       third attempt (the DAC span in a bench of its own, seven slots; run of d3ae765, 3718 s) ended no
       sooner and was taken back. At about 380 CPU minutes eight cores need at least 48 minutes, and the
       runs that remain are read by rows, so CI is not within 35 minutes and ``ci-time`` stands in
       ``signoff/pending`` with its three attempts.
   * - D6
     - ``bias_en`` of the analog top had no driver in ``trock_ctrl``. It must stay high in every
       mode, because the prescaler and the watchdog run in every mode.
     - Leaves a floating enable
     - Tied to ``vdd`` inside ``analog/trock_analog.spice``, and gone from its ports.
     - Netlist read (``analog/trock_analog.spice``). The ``loop`` bench, whose settling and transistor
       runs hold the analog top, in the CI run of 16f31a6 (lock rows met at every corner, power
       8.91 mW at tt), and ``make loop-full`` (D9).
   * - D9
     - The whole transistor loop had not been run with the drawn divider, and the lock transient plot
       showed the schematic divider.
     - Leaves the drawn block's loop unshown
     - ``benches/loop_full.toml`` takes the extracted divide-by-4, as ``signoff/trock.toml`` does.
     - ``make loop-full`` at tt, ss_hot and ff_cold on 11db73c (``doc/notes/loop-full.md``): 150 cycles
       from the preset, every block transistors and the divide-by-4 extracted, end at 19.2, 10.9 and
       4.4 ps (largest of the last 20 cycles) with no count error, in 112 to 125 CPU minutes a corner.
       ``doc/lock_transient.png`` redrawn from the tt run.
   * - D7
     - The loop's crossover was 5.8, 4.8 and 6.3 MHz at tt, ss_hot and ff_cold with 50, 54 and 49
       degrees, because the oscillator gain came out at 456 to 516 MHz/V against the plan's 330.
       With the sixteen-band oscillator it reached 7.34 MHz and 49.3 degrees at ss_hot.
     - Degrades margin and jitter filtering of the reference
     - The pump runs at 4 x its 25 uA reference (100 uA), the filter's R is 17 kohm, and the varactor
       groups are biased far apart so that the gain between the trips changes little with the corner
       (E5). The model bench judges the crossover at every lock point between the trips, not at the
       band nearest mid-rail.
     - Model bench ``crossover_min_mhz``, ``crossover_max_mhz`` and ``phase_margin_deg`` at tt,
       ss_hot and ff_cold in CI, and at ss_hot_bcs and ff_cold_wcs by ``signoff sim`` (figures in
       E5).
   * - D8
     - In the settling run the static phase error was 26.5, 44.5 and 10.3 ps at tt, ss_hot and
       ff_cold, and the loop bench locked in a band that the logic would not have kept.
     - Weakens the lock rows and hides the real operating point
     - The loop bench's preset runs the logic's four-bit search and ACQUIRE's band steps, and fails
       when the lock lies outside the trips. The systematic part came from where the phase was read,
       from the dummy follower and from the settling run's time step (E6).
     - Loop bench ``static_error_ps`` at every corner (figures in E6), with the lock vctrl printed
       against the trips. Preset tests in ``tests/test_pll_preset.py``.
   * - D5
     - The register port was synchronous to clk_half, the reference halved inside the IP. clk_half is
       not a pin of ``trock`` and stops while the reference is lost, so an integrator had no clock to
       time a write against, and a write during a loss was dropped.
     - Blocks integration
     - A bus clock pin ``reg_clk`` (10 to 200 MHz, unrelated to the reference) clocks the registers,
       with a reset synchroniser of its own (``rtl/ctrl_regs.sv``). After each write the writable
       fields cross into clk_half as one held word with a toggled request and acknowledge
       (``rtl/ctrl_handshake.sv``), the restart bit as a toggle inside it. The status word returns the
       same way, and STATUS's ref_loss bit through a synchroniser of its own, so every access
       completes with the reference stopped. The flow times reg_clk at 200 MHz and bounds its
       crossings as the others (``flow/constraint.sdc``).
     - Logic bench cases ``registers_loss_10``, ``_97`` and ``_200``, ``restart_in_loss`` and
       ``reset_in_write`` with exact read-back values (``python3 tb/run.py``: 0 failures in 64 cases;
       ``--full``: 0 in 76). Planted fault ``tests/faults/logic_restart_level.patch`` (the restart
       taken as the toggle's level), caught by ``restart_in_loss`` and ``restart_after_cal_fail``.
       ``flow`` bench at tt (``signoff sim``): 0 violations, setup +0.0632 ns, hold +0.0875 ns, the
       read path from ``reg_addr`` to ``reg_rdata`` 0.43 ns inside its 2 ns at the slow corner. The
       constraints' clocks and crossings in ``tests/test_flow.py``. A model cold start at 195 MHz
       through ``model/runner.py`` locks at code 16 in band 7 after 7.48 us with no rule breach, as
       before (``doc/notes/logic-register-clock.md``).
   * - D10
     - The model is delivered for chip teams' simulators, but it compiled only in Icarus. Verilator
       5.046 stopped on ``$abs`` and on ``disable`` of blocks that are not named ancestors. Once those
       were replaced, its cold start at 195 MHz with the typical parameters locked in band 6 after
       7.503 us where Icarus locked in band 7 after 7.216 us, and the loss and mode-change scenarios
       never ended.
     - Blocks integration in other simulators
     - Standard SystemVerilog only, with four fixes where Verilator parted from Icarus: the filter
       reads ``$realtime`` into a variable before scaling it, the reference buffer takes ref_in's
       level before its first wait, the divider toggles only on a tick that moved, and the divider
       takes the logic's reset code until clk_half has run one cycle. The bench waits with
       ``join_any`` and ``disable fork`` (``doc/notes/verilator-lock-time.md``). ``model/runner.py``
       builds in Verilator with ``simulator="verilator"``.
     - ``tests/test_model_runner.py``: ``verilator --lint-only --timing`` of the model and its bench,
       and one Verilator build (about 24 CPU seconds) whose cold starts at 195 MHz and 199 MHz and loss
       in lock give the same lock time, band, code, flag delay and breaches as Icarus (7.764 us in band
       6 at 195 MHz with the committed typical set, from ``model/runner.py`` in both simulators).
       Each fix taken back fails one of the cold starts. Scratch runs of every runner scenario agreed
       to the last printed digit, with the Icarus results of ac93350 unchanged.

Review of the calibration range at five corners
-----------------------------------------------

The third landing was read again with a clean-clone CI run, the oscillator and model benches at the
two passive crossings, and the divider bench against the count chain. The sign-off corners are now
five: tt, ss_hot, ff_cold, and the crossings ss_hot_bcs and ff_cold_wcs, where the oscillator and
divider rows run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - With ss devices and bcs passives at 1.14 V and 125 C, band 7 reached no lower than 6.136 GHz
       between the trips, so a cold start at 191 to 192 MHz ended in CAL_FAIL. With ff devices and
       wcs passives at 1.26 V and -40 C, band 0 topped out at 6.361 GHz. The three sign-off corners
       could not see it.
     - Blocks lock over part of the reference range
     - The crossings are sign-off corners for the oscillator and divider rows. The bank has four
       binary-weighted bits of 33 fF units with no fixed capacitor, and each varactor group has 13
       fingers (``analog/vco.spice``). The logic searches four bits, BAND is four bits, and the
       model and every bench that sets a band take sixteen bands. The oscillator bench runs four
       points a band, and the model bench measures whole only the bands that the model can lock in.
     - ``vco`` bench at the five corners (``doc/notes/vco-window.md``, schematic oscillator,
       divide-by-4 extracted): between the trips the bands reach 5.666, 5.719, 5.563, 5.935 and
       5.380 GHz at the bottom and 6.841, 7.116, 6.536, 7.143 and 6.500 GHz at the top, at least
       1.5 % beyond the locked range, and adjacent bands overlap by 50.9 % at least. The smallest
       swing is 0.268 V at ss_hot. The clean-clone CI run of 0125930 gave the same figures.
   * - E2
     - Locked on the upper trip at 125 C and cooled to -40 C, the loop needed vctrl 14 mV beyond
       3vdd/4 at ff_cold, and 25 mV with ff devices and wcs passives. The cross-temperature cases
       took references in 1 MHz steps and missed a lock on a trip.
     - Can lose lock after a temperature sweep
     - The varactor gates hang from a diode-connected NMOS below ``top``, the low group one drop
       down and the high group 35/75 of it. The drop grows as the part cools and moves every curve
       toward lower vctrl, against the larger cold swing that moves it the other way
       (``doc/notes/vco-drift.md``). The model bench prints its edge margin as a row
       (``edge_margin``, at least 0 mV in both directions), adds a lock 2 mV inside each trip to
       the cross-temperature cases, and fails a case on any rule breach but the window rule's.
       Since E5 the high group hangs on vdd and the low group on a tap at 25/27 of the diode node,
       whose drop still grows as the part cools.
     - Model bench ``edge_margin_mv`` at tt, ss_hot and ff_cold: 100.7, 46.0 and 85.4 mV (signoff sim on the
       tree of 1649fbb, against -13.7 mV at ff_cold before), with no cross-temperature
       failure. With the bias of E5: 104.3, 69.1 and 75.4 mV (clean-clone CI run of a4634e7), again with no cross-temperature failure. ``vco`` bench at both temperature extremes at the five corners' process, supply and
       passives: at least 36.0 mV inside the pump's range (band 15 at ss_hot, lower trip, 125 to -40
       C). Parser and judge tests in ``tests/test_model_runner.py`` and ``tests/test_modelbench.py``.
   * - E3
     - The divider bench loaded q_p and q_n with 15 fF, started the ring from an ``.ic`` imbalance
       and trimmed to the code whose ring lay nearest 1.56 GHz, which gave code 20 at tt where the
       part, counting fb through the converter and divide-by-8, calibrates to code 16. The divider
       rows were judged at a bias the part never uses.
     - Hides the divider's real range
     - Both divider benches load the divide-by-4 with c2c and div8 and the chain bench's loads, start
       the ring from the chain bench's kick, and take the code by the logic's five-bit search on the
       fb count. The ``.ic`` start, not the load, had read the ring 7 % slow
       (``doc/notes/div4-calibrated-code.md``).
     - ``div4`` bench at the five corners against the chain bench's codes (``chain`` at tt, ss_hot
       and ff_cold, ``benches/crossings.toml`` at ss_bcs and ff_wcs): codes 16, 22, 10, 11 and 21
       against 16, 22, 10, 11 and 20, and within one at the other temperature extreme. Search tests
       on a stand-in ring in ``tests/test_deck_dividers.py``.
   * - E4
     - After an ACQUIRE band step the force pulled vctrl through 0.8 kohm for CENTRE_WAIT = 20
       clk_half cycles, but C1 sat behind the filter's 16 kohm, so 41 % of a 150 mV step was left on
       C1 at tt and vctrl fell back onto it after the release. The model set both nodes at once.
     - Model optimistic on a model-judged row
     - The filter has a force leg of its own on C1, half the pump's leg, and both legs drive their
       footer through a second inverter so that it opens after the header
       (``doc/notes/force-settling.md``). The model integrates both nodes through the legs'
       resistances, which the model bench measures (``force_ohm``, ``force_c1_ohm``).
     - Pump bench row ``force_settle`` (C1 and vctrl from 3/8 vdd, force for CENTRE_WAIT, vctrl 20 ns
       after the release): 0.660, 1.675 and 0.096 mV at tt, ss_hot and ff_cold (clean-clone CI run of a4634e7), with the model's figure of the
       same case printed beside it. The model bench moves the force level at each reference so that
       the search ends two bands off along the table, and prints the slowest cold start that took
       two ACQUIRE band steps (``lock_time_two_steps_us``): 9.36 us at 192 MHz, 9.36 us at 194 MHz
       and 9.32 us at 191 MHz at tt, ss_hot and ff_cold, the slowest of 1, 3 and 4 starts that took
       two steps (clean-clone CI run of a4634e7, ``doc/notes/model-two-step-start.md``). Model tests in
       ``tests/test_model_runner.py`` and ``tests/test_pump.py``.
   * - E5
     - Within one band the oscillator gain ran from 359 to 581 MHz/V between the lock points, so the
       crossover ran from 3.9 to 6.3 MHz with 49 to 57 degrees. With sixteen bands the gain between
       the trips spanned 457 to 782 MHz/V over the three corners, falling steeply with vctrl at ss_hot.
     - Degrades margin
     - The high varactor group hangs on vdd and the low group on a tap of the diode below ``top``, so
       that each group's capacitance step lies mostly outside the trips at the small swing of ss_hot
       and spreads into them at tt and ff_cold (``doc/notes/vco-gain.md``). Icp·R is set from the
       measured gain (D7). The noise budget runs at the band and lock point of the logic's search.
     - Model bench at tt, ss_hot and ff_cold: gain between the trips 447 to 573, 491 to 546 and
       470 to 562 MHz/V, crossover 3.50 to 4.35, 3.54 to 3.89 and 3.92 to 4.58 MHz, least margin
       55.9, 57.4 and 54.9 degrees (clean-clone CI run of a4634e7). The margin at ff_cold misses 55
       degrees and stands in ``signoff/pending``. At the passive crossings
       (``signoff sim`` on the tree of ac93350): 3.25 to 3.69 MHz with at least 57.8 degrees at ss_hot_bcs and 3.94 to 4.63 MHz with 53.5 degrees at ff_cold_wcs, for a gain of 443 to 511 and 480 to 581 MHz/V. Oscillator bench
       ``gain_lock_min_mhz_per_v`` and ``gain_lock_max_mhz_per_v`` at five corners. Tests in
       ``tests/test_band_search.py`` and ``tests/test_modelbench.py``.
   * - E6
     - The settling runs ended with static errors of 10.2, 26.3 and 45.1 ps, and the pump bench's
       mismatch samples had a mean near 20 ps, so the stretch row missed by its systematic part.
     - Thins the lock rows
     - Three causes (``doc/notes/static-error.md``). The detector's flops switch well away from vdd/2,
       so their delay followed the different edges of ref_buf and fb; the detector now clocks both
       through matched inverters into equal loads, and the bench reads the phase there, printing the
       pin reading beside it. The dummy follower slid up to 21 mV off vctrl; a folded cascode with
       both input pairs holds it within 6 mV. The settling run's 50 ps step left the stand-in's fb
       edge on one or two time points; it is now 10 ps. The stretch figure's move from 16.4 to
       42.9 ps came from 4a5a074, whose two new bias devices changed every later mismatch draw.
     - Loop bench ``static_error_ps`` 0.89, 3.67 and -0.16 ps at tt, ss_hot and ff_cold, against
       22.0, 37.2 and 11.3 ps read at ref_buf and fb. Pump bench stretch rows ``static_phase`` (worst
       of 12) and ``static_phase_mean`` (mean of the signed offsets): worst 19.3, 25.7 and 14.4 ps,
       mean -0.44, -0.18 and -1.46 ps (both from the clean-clone CI run of a4634e7). In the CI run
       of ac93350 sample 12 at ss_hot found no operating point, and the charge run now has starting
       guesses (``doc/notes/pump-charge-operating-point.md``).
   * - E7
     - At 195 MHz band 4 reached 6.24 GHz at 0.710 V in the model's parameters, 0.744 V in the
       oscillator bench and 0.756 V in the loop bench's tuning runs, because each bench loaded and
       drove the tank its own way.
     - Weakens the model's window and lock-time figures
     - Every bench tunes one oscillator: the divide-by-4 with its control and converter, the filter
       on vctrl and the analog top's wire loads (``benches/blocks.py``, ``oscillator_and_divider``),
       which ``benches/vco.sp`` repeats line for line.
     - ``make agreement`` (``benches/tuning_agreement.py``) on the CI run's folders at tt:
       the loop's two settled runs lie 3.5 and -0.8 mV from the model's table, and the model's points
       lie 2.6 to 3.5 mV below the oscillator bench's at 0.3 V and 4.7 to 5.95 mV below at 0.9 V in
       bands 2 to 10, 1.0 to 1.8 MHz in frequency. The oscillator bench then stepped at 3 ps where
       the others step at 3.2 ps, drove its band pins through 1 kohm, and the model's runs left vctrl
       and the high varactor gates unsettled (``doc/notes/tuning-agreement.md``). With those mended,
       the clean-clone CI run of a4634e7 gives the model within -0.5 to +1.3 mV of the oscillator
       bench, and the loop's runs -0.7 and -4.9 mV from the model. ``tests/test_blocks.py`` fails when the oscillator
       bench's lines part from the others.
   * - E8
     - In bypass, a reference that restarts 0.1 ns before ``ref_loss`` rises gives an output pulse
       of 830 ps at ff_cold, a third of the reference's own high time. It meets the row's 40 % of
       the faster clock's period, but integrators timing logic from the bypass clock need it.
     - Documentation
     - The datasheet states the shortest pulse in bypass across a loss and restart, with its run.
     - ``outgate`` bench, row ``outgate_restart`` (1103, 1535 and 830 ps at tt, ss_hot and ff_cold,
       CI run of 1e5733b); ``doc/datasheet.md``, Operation.
