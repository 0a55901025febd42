nfet_01v8_lvt half of M1 at the quad bias, triode conductance against the gate
vg g 0 1.45
vbias_d bias_d 0 0.36
vbias_s bias_s 0 0.34
xbias bias_d g bias_s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=14
vend_d end_d 0 0.51
vend_s end_s 0 0.49
xend end_d g end_s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=14

.control
dc vg 0.3 1.8 0.005
let g_bias = -i(vbias_d) / 0.02
let g_drain = -i(vend_d) / 0.02
let slope_drain = deriv(g_drain)

* bias line through the in2 range, vs = vcm = 0.35 V
meas dc g_low find g_bias at=1.30
meas dc g_mid find g_bias at=1.45
meas dc g_high find g_bias at=1.60
let beta_half_ua = (g_high - g_low) / 0.30 * 1e6
let kp_ua = beta_half_ua * 14 / 2
let vt_mv = (1.30 - 0.35 - g_low / (beta_half_ua * 1e-6)) * 1000
let g_half_us = g_mid * 1e6
let bow_pct = (g_mid / ((g_low + g_high) / 2) - 1) * 100

* drain end, vs = vcm + 0.15 V, extrapolated from the steepest slope
meas dc slope_peak max slope_drain
meas dc vg_peak max_at slope_drain
meas dc g_peak find g_drain at=vg_peak
let vt_drain_mv = (vg_peak - 0.50 - g_peak / slope_peak) * 1000

* drain end, the straight line through the in2 range for comparison
meas dc g_drain_low find g_drain at=1.30
meas dc g_drain_high find g_drain at=1.60
let vt_drain_line_mv = (1.30 - 0.50 - g_drain_low * 0.30 / (g_drain_high - g_drain_low)) * 1000

print kp_ua vt_mv g_half_us bow_pct vt_drain_mv vt_drain_line_mv
.endc
.end
