* Behavioural tri-state detector; the guard input is not modelled
.subckt pfd_behav ref fb en guard up upb dn dnb vdd vss
Ain [ref fb en] [ref_d fb_d en_d] behav_adc
Aone one_d behav_one
Aup one_d ref_d null reset_d up_d upb_d behav_dff
Adn one_d fb_d null reset_d dn_d dnb_d behav_dff
Aboth [up_d dn_d] both_d behav_and
Aoff en_d off_d behav_inv
Aor [both_d off_d] reset_any behav_or
.model behav_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Adelay reset_any reset_d behav_delay
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] behav_dac
* the clock nets on which the loop bench reads the phase
Rref_clock ref ref_clock 1
Rfb_clock fb fb_clock 1
.ends pfd_behav
