# Static phase error: detector clocks, pump balance and the mismatch samples

The detector now takes ref and fb through two matched inverters each (`ref_clock`, `fb_clock`), and
its flops drive equal loads, since uq carries a copy of the guard logic that hangs on dq. Its reset
comes straight from the both-set gate, which leaves pulses of about 230 ps at tt in place of 330 ps.
The last stages of the up, upb and dnb drivers are resized so that the up and dn charges match from
3/8 to 5/8 of vdd. In the pump a folded cascode with both input pairs replaces the two five-transistor
followers on the dummy node. The loop bench reads the phase on the detector's clocks and takes the
band as the logic does. All figures below are from the schematic (the divide-by-4 extracted where it
is simulated). Scratch runs are ngspice decks of the blocks named, on the corner's models.

## What made the systematic error

The settling run of the loop bench at tt (tree of 020053c, pump at 100 uA) ended 23.2 ps behind, with
vctrl moving 0.02 mV over its last 20 cycles, so the error was static and not a slow tail. An open-loop
copy of that run (oscillator stand-in held at exactly 32 x 195 MHz, vctrl held at the lock point of
0.63 V) puts zero net pump charge at fb 20.3 ps behind ref_buf, which accounts for it. The parts are:

| Source | Measured | Run |
| --- | --- | --- |
| Edges at the detector's pins | ref_buf 60 ps (20 to 80 %), fb 32 ps from the stand-in and 52 ps from the transistor divide-by-8 | settling and transistor runs of the loop bench, tt |
| Flop delay behind each pin | uq 110 ps after ref_buf, dq 98 ps after fb in the loop; 95.5 and 101.5 ps with equal edges | open-loop copy and pump-style deck, tt |
| Pump at the lock voltage | zero-charge offset -2.4, 0.0 and +12.3 ps at 0.45, 0.60 and 0.75 V (tt), -8.0, -2.2 and +12.2 ps at 0.43, 0.57 and 0.71 V (ss_hot) | pump-style deck, vctrl held |
| Dummy follower | dummy minus vctrl +4.1, -6.0 and -15.0 mV at 0.45, 0.60 and 0.75 V (tt), -20.9 mV at 0.75 V (ss_hot) | DC sweep, pump idle |
| Up and dn currents | 101.45 and 102.19 uA at 0.6 V, 101.24 and 102.33 uA at 0.75 V (tt) | DC sweep |
| Leakage into vctrl | at most 6.3 nA from the pump with the force legs off (ss_hot, 0.4 V), under 0.2 nA from vwin, div4_ctrl and the varactors, so under 0.3 ps | DC sweep, three corners |

The TSPC flops switch on their clocked NMOS, well away from vdd/2, so their delay from the 50 % point
grows with the input's edge time, by about 0.38 ps for each picosecond of 0 to 100 % edge. The slow
ref_buf edge against the stand-in's fast fb edge moved the up flop 12 ps later than the dn flop, and
the pump's own offset at 0.63 V added about 2 ps. Buffers alone do not remove this, since an inverter's
delay also grows with its input edge, by about 0.26 ps a picosecond at every P/N ratio tried from 2 to 4.
The edge difference is a property of the two drivers, like their delays, and the loop aligns the
detector's clocks and not the pins. So the loop bench now reads the phase on `ref_clock` and `fb_clock`,
where both edges come from equal inverters into equal loads, and prints the reading at ref_buf and fb
beside it.

The pump's offset across the window came from the dummy follower. Each of its two five-transistor
pairs has an open-loop gain near 14, and dummy slid 6.5 % of vctrl's excursion away from it. With an
ideal follower in the same deck the offset was -0.5, -2.4 and +3.8 ps at 0.45, 0.60 and 0.75 V, so the
follower's error cost about 0.5 ps a millivolt, through the source and sink nodes' capacitance as the
steering pairs change over. The remaining slope came from the dummy switch's slow turn-off. The later
a PMOS switch crosses its threshold, the longer both switches of the pair share the current, and that
threshold rises with vctrl.

The spread of the mismatch samples came from the 330 ps overlap of the up and dn pulses, during which
every percent of current mismatch between source and sink moves 3.3 ps, and from the follower's low
transconductance, which lets that mismatch current shift dummy as well.

## The stretch figure from 16.4 to 42.9 ps

The figure is the worst of 12 fixed-seed samples at tt. We ran the pump bench at tt in clean trees of
abe04b9, ca9b7f1, 4a5a074 and 3e893b8 (`signoff sim signoff/trock.toml pump --corner tt -j 1`). They
gave 16.421, 16.421, 42.878 and 42.878 ps, so 4a5a074 moved it. That commit added two devices to the
bias block (the divider DAC's reference, XMr1 and XMr2) and changed the pump bench's spare loads only.
The kit draws each device's mismatch in netlist order from the fixed seed, and the bias block comes
first in the pump bench's charge deck, so every detector and pump device received a new draw.

With the bias instance moved after the pump in both trees' charge decks, the 12 samples are identical
between the two commits (mean -8.9 ps, sd 13.8 ps). As run, ca9b7f1 gives a mean of -3.2 ps with sd
9.9 ps and 4a5a074 a mean of -10.7 ps with sd 20.5 ps. The circuits did not change; the draw did, and
12 samples of a spread near 14 ps give a worst case anywhere from about 16 to 43 ps.

## Results

After the changes the pump-style deck (pump bench inputs, vctrl held) gives these zero-charge offsets,
with the feedback behind the reference counted positive:

| Corner | 3/8 vdd | vdd/2 | 5/8 vdd |
| --- | --- | --- | --- |
| tt | +2.3 ps | +0.4 ps | +3.6 ps |
| ss_hot | -1.3 ps | -0.8 ps | +2.9 ps |
| ff_cold | +4.1 ps | +0.6 ps | +4.2 ps |

Between the trips the follower keeps dummy within 4 mV of vctrl at tt and ff_cold and within 5 mV
at ss_hot. With the open-loop copy of the settling run at tt the reading on
the detector's clocks gives +1.9 ps where ref_buf and fb give +23.1 ps, since the new input buffers add
their own edge dependence to the pin reading.

The loop bench and the pump bench on the working tree (based on 020053c), `signoff sim` at each corner:

| Figure | tt | ss_hot | ff_cold | Before, tt (020053c) |
| --- | --- | --- | --- | --- |
| Band kept, lock vctrl | 6, 0.512 V | 8, 0.502 V | 3, 0.560 V | 7, 0.630 V |
| Settling run `static_error_ps` | 3.4 | 9.5 | 0.6 | 23.2 |
| Same run read at ref_buf and fb | 24.7 | 42.6 | 12.0 | 23.2 |
| `lock_error_ps` | 4.9 | 12.9 | 1.6 | 23.7 |
| `count_error` | 0 | 0 | 0 | 0 |
| `correction_pct` | 70.8 | 90.7 | 48.0 | 56.1 |
| `model_error_pct` | 4.2 | 8.7 | 10.6 | 9.6 |
| `power_mw` | 9.12 | 7.14 | 11.28 | 8.91 |
| Pump samples, mean of the signed offset | -0.47 | -0.22 | -1.47 | -8.96 |
| Pump samples, sigma of the signed offset | 8.05 | 9.90 | 6.98 | 21.3 |
| `static_phase_ps`, worst of 12 | 19.2 | 25.6 | 14.3 | 41.6 |
| `spur_dbc` | -65.1 | -63.9 | -66.7 | -65.7 |

The settling run starts at the preset's vctrl, which the band's mid-rail gain puts 29 mV below the lock
point at tt and 46 mV below it at ss_hot, so its last 20 cycles still hold part of C1's recharge. At tt
that is about 2 ps. At ss_hot the error was still falling, from 15.8 ps at cycle 100 to 6.3 ps at the
last cycle, so most of its 9.5 ps is pull-in, where the pump deck puts the static part near -1 ps.
Its steps are now at most 10 ps. At 50 ps the stand-in's fb edge fell on one or two time points, and in one tt run the error sat
near 21 ps for 30 cycles, then dropped to 7 ps within six cycles as the step pattern moved, with no
cause in the circuit. With 10 ps steps the same deck falls smoothly to 3.3 ps. The finer steps cost
about 7 CPU minutes a corner, in the shadow of the transistor run, which takes longer.

Every lock vctrl lies between the window comparators' trips, 61 mV above the lo trip at tt, 74 mV at
ss_hot and 87 mV at ff_cold. The loop bench's CPU time went from 11.8 to 22.6 minutes at tt (18.5 to
19.5 at the other corners), most of it the settling run's finer steps, and its wall time stays near
13 to 16 minutes with two runs of the bench side by side.

The detector and pump bench (`signoff sim signoff/trock.toml pfd_cp --corner tt`) gives up and dn pulses
of 257 and 267 ps at the switches where 020053c gave 383 and 370 ps. The guard cases are unchanged: dn
stays on for one period (5.39 ns) with no up pulse, and the pump resumes 5.45 ns after the reference
returns (5.37 ns before). The pump's capacitance on vctrl rose from 74 to 86 fF with the follower's
wider input pairs, and the bench's power from 0.71 to 0.81 mW.

## What was run and what was not

Scratch decks (in a scratch folder, not committed) ran the detector, pump and bias alone with the
pump bench's inputs and vctrl held, DC sweeps of the pump and of every block on vctrl, the open-loop
copy of the settling run, the charge decks of the historical pump runs reordered, and a settling run
at 10 ps steps from the loop bench's own deck. The bench runs were `signoff sim signoff/trock.toml
pump --corner C` and `signoff sim signoff/trock.toml loop --corner C` for C in tt, ss_hot and ff_cold
on the working tree, the loop at tt also on 020053c, and the pump at tt on clean trees of abe04b9,
ca9b7f1, 4a5a074 and 3e893b8. The model bench and CI were not run, so the model's typical parameter
set still holds the detector's earlier reset width.
