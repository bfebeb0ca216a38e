# Noise budget: pump flicker scaled by the duty instead of its square

The pump reaches vctrl only while up and dn are both on, for the detector's reset pulse in every
reference period. The first version weighted the on-state output noise by that duty. That is right
for noise much wider than 1/t_on, but the pump's noise below a few hundred megahertz, flicker included,
hardly changes during one pulse, so the charge that a pulse delivers carries it at the duty times its
amplitude, and the power at the duty squared. In a scratch run at tt (schematic, 100 ps pulses) the
pump then gave 424 fs rms, most of it flicker below 100 kHz.

The on-state and off-state noise are now each multiplied by the window that passes them and folded
about the reference harmonics, with weights |c_k|^2 = (d sinc(k d))^2. Slow noise comes out scaled by
d^2 and white noise by about d. The same run gave 135 fs from the pump.
