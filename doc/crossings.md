# Crossings

Each bench below was run once at the crossings of process, supply, temperature and passives that the
specification's ranges allow, outside the sign-off corners (crossings/rimtimer_crossings.toml). A crossing
missing from a bench's table was not run for that bench. The lock bench simulates the whole circuit and
the linearity bench the line search and node crossings, both with the drawn core as extracted. The
block benches simulate schematics, except the bias bench's line, which is the extracted core. This
file is written by scripts/crossings_report.tcl from the output of those runs, and every figure and row
verdict they printed is kept, failures too. An exit of 1 marks a run in which a row missed or a figure
was not measured.

## bias

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | tail_code0_ua=198.18; tail_code31_ua=305.2; tail_lsb_ua=3.4521; fine_steps_up=5.0141; fine_steps_down=3.9501; bias_power_mw=0.65775; bias_powerdown_ua=0.032079; lp_rise0=1.8085e-08; tap_rise0=2.0957e-08; lp_fall0=2.2084e-08; tap_fall0=2.497e-08; line_delay_code0_ns=2.8793; lp_rise31=1.7713e-08; tap_rise31=1.9411e-08; lp_fall31=2.1713e-08; tap_fall31=2.3415e-08; line_delay_code31_ns=1.6997<br>row fine_range_up, met on the schematic: 5.014101 steps (at least 2.5) at ff_1v71_85c<br>row fine_range_down, met on the schematic: 3.9501 steps (at least 2.5) at ff_1v71_85c<br>row line_delay_code0, met on the schematic: 2.879335 ns (at least 0.5, at most 3.7) at ff_1v71_85c<br>row line_delay_code31, met on the schematic: 1.69974 ns (at least 0.5, at most 3.7) at ff_1v71_85c<br>row bias_power, met on the schematic: 0.657748 mW (at most 1) at ff_1v71_85c |
| ff_1v89_0c | 0 | tail_code0_ua=240.23; tail_code31_ua=370.03; tail_lsb_ua=4.1871; fine_steps_up=5.3204; fine_steps_down=5.1124; bias_power_mw=0.82152; bias_powerdown_ua=0.0014685; lp_rise0=1.8042e-08; tap_rise0=2.0505e-08; lp_fall0=2.204e-08; tap_fall0=2.4512e-08; line_delay_code0_ns=2.4679; lp_rise31=1.766e-08; tap_rise31=1.9092e-08; lp_fall31=2.1661e-08; tap_fall31=2.3094e-08; line_delay_code31_ns=1.4327<br>row fine_range_up, met on the schematic: 5.320434 steps (at least 2.5) at ff_1v89_0c<br>row fine_range_down, met on the schematic: 5.112412 steps (at least 2.5) at ff_1v89_0c<br>row line_delay_code0, met on the schematic: 2.467915 ns (at least 0.5, at most 3.7) at ff_1v89_0c<br>row line_delay_code31, met on the schematic: 1.432735 ns (at least 0.5, at most 3.7) at ff_1v89_0c<br>row bias_power, met on the schematic: 0.821525 mW (at most 1) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | tail_code0_ua=202.35; tail_code31_ua=310.43; tail_lsb_ua=3.4863; fine_steps_up=5.376; fine_steps_down=5.388; bias_power_mw=0.72941; bias_powerdown_ua=0.045066; lp_rise0=1.8002e-08; tap_rise0=2.0702e-08; lp_fall0=2.2004e-08; tap_fall0=2.4716e-08; line_delay_code0_ns=2.7057; lp_rise31=1.7853e-08; tap_rise31=1.9672e-08; lp_fall31=2.1851e-08; tap_fall31=2.3677e-08; line_delay_code31_ns=1.8227<br>row fine_range_up, met on the schematic: 5.375965 steps (at least 2.5) at ff_1v89_85c_rchigh<br>row fine_range_down, met on the schematic: 5.388012 steps (at least 2.5) at ff_1v89_85c_rchigh<br>row line_delay_code0, met on the schematic: 2.7057 ns (at least 0.5, at most 3.7) at ff_1v89_85c_rchigh<br>row line_delay_code31, met on the schematic: 1.82265 ns (at least 0.5, at most 3.7) at ff_1v89_85c_rchigh<br>row bias_power, met on the schematic: 0.729406 mW (at most 1) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | tail_code0_ua=252.37; tail_code31_ua=387.31; tail_lsb_ua=4.353; fine_steps_up=4.6083; fine_steps_down=2.9768; bias_power_mw=0.76306; bias_powerdown_ua=0.00051722; lp_rise0=1.7802e-08; tap_rise0=2.0073e-08; lp_fall0=2.1807e-08; tap_fall0=2.4078e-08; line_delay_code0_ns=2.2713; lp_rise31=1.7525e-08; tap_rise31=1.8962e-08; lp_fall31=2.1529e-08; tap_fall31=2.2963e-08; line_delay_code31_ns=1.4359<br>row fine_range_up, met on the schematic: 4.608282 steps (at least 2.5) at ss_1v71_0c_rclow<br>row fine_range_down, met on the schematic: 2.976776 steps (at least 2.5) at ss_1v71_0c_rclow<br>row line_delay_code0, met on the schematic: 2.27131 ns (at least 0.5, at most 3.7) at ss_1v71_0c_rclow<br>row line_delay_code31, met on the schematic: 1.435895 ns (at least 0.5, at most 3.7) at ss_1v71_0c_rclow<br>row bias_power, met on the schematic: 0.76306 mW (at most 1) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | tail_code0_ua=221.93; tail_code31_ua=341.94; tail_lsb_ua=3.8712; fine_steps_up=4.8771; fine_steps_down=3.2272; bias_power_mw=0.6699; bias_powerdown_ua=0.00051722; lp_rise0=1.7983e-08; tap_rise0=2.0599e-08; lp_fall0=2.1985e-08; tap_fall0=2.4601e-08; line_delay_code0_ns=2.6153; lp_rise31=1.7641e-08; tap_rise31=1.9242e-08; lp_fall31=2.1643e-08; tap_fall31=2.3245e-08; line_delay_code31_ns=1.6011<br>row fine_range_up, met on the schematic: 4.877089 steps (at least 2.5) at ss_1v71_0c_typ<br>row fine_range_down, met on the schematic: 3.227197 steps (at least 2.5) at ss_1v71_0c_typ<br>row line_delay_code0, met on the schematic: 2.615335 ns (at least 0.5, at most 3.7) at ss_1v71_0c_typ<br>row line_delay_code31, met on the schematic: 1.601085 ns (at least 0.5, at most 3.7) at ss_1v71_0c_typ<br>row bias_power, met on the schematic: 0.669905 mW (at most 1) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | tail_code0_ua=210.59; tail_code31_ua=321.04; tail_lsb_ua=3.5627; fine_steps_up=4.9928; fine_steps_down=3.4805; bias_power_mw=0.67862; bias_powerdown_ua=0.0017139; lp_rise0=1.8109e-08; tap_rise0=2.1089e-08; lp_fall0=2.2114e-08; tap_fall0=2.5093e-08; line_delay_code0_ns=2.9795; lp_rise31=1.7707e-08; tap_rise31=1.9547e-08; lp_fall31=2.171e-08; tap_fall31=2.3549e-08; line_delay_code31_ns=1.8395<br>row fine_range_up, met on the schematic: 4.992829 steps (at least 2.5) at ss_1v71_85c<br>row fine_range_down, met on the schematic: 3.480497 steps (at least 2.5) at ss_1v71_85c<br>row line_delay_code0, met on the schematic: 2.979495 ns (at least 0.5, at most 3.7) at ss_1v71_85c<br>row line_delay_code31, met on the schematic: 1.8395 ns (at least 0.5, at most 3.7) at ss_1v71_85c<br>row bias_power, met on the schematic: 0.678622 mW (at most 1) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | tail_code0_ua=189.16; tail_code31_ua=289.51; tail_lsb_ua=3.237; fine_steps_up=5.1872; fine_steps_down=3.6509; bias_power_mw=0.60646; bias_powerdown_ua=0.0017139; lp_rise0=1.8366e-08; tap_rise0=2.1773e-08; lp_fall0=2.2367e-08; tap_fall0=2.5777e-08; line_delay_code0_ns=3.4087; lp_rise31=1.7865e-08; tap_rise31=1.9916e-08; lp_fall31=2.187e-08; tap_fall31=2.3917e-08; line_delay_code31_ns=2.0493<br>row fine_range_up, met on the schematic: 5.18721 steps (at least 2.5) at ss_1v71_85c_rchigh<br>row fine_range_down, met on the schematic: 3.650911 steps (at least 2.5) at ss_1v71_85c_rchigh<br>row line_delay_code0, met on the schematic: 3.40868 ns (at least 0.5, at most 3.7) at ss_1v71_85c_rchigh<br>row line_delay_code31, met on the schematic: 2.04929 ns (at least 0.5, at most 3.7) at ss_1v71_85c_rchigh<br>row bias_power, met on the schematic: 0.606458 mW (at most 1) at ss_1v71_85c_rchigh |

## converter

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | ring_ref_in=6.1274e-09; ring_ref_out=6.3833e-09; ring_tap_in=6.1274e-09; ring_tap_out=6.3833e-09; ring_edge=2.4963e-10; ring_edge_ps=249.63; sharp_ref_in=6.0545e-09; sharp_ref_out=6.3092e-09; sharp_tap_in=6.0545e-09; sharp_tap_out=6.3092e-09; sharp_edge=8.0245e-11; sharp_edge_ps=80.245; converter_delay_ps=255.91; converter_skew_ps=1.148; trip=1.2822; converter_threshold_mv=-0.273<br>row converter_skew, met on the schematic: 1.148 ps (at least -1.5, at most 1.5) at ff_1v71_85c |
| ff_1v89_0c | 0 | ring_ref_in=6.127e-09; ring_ref_out=6.3514e-09; ring_tap_in=6.127e-09; ring_tap_out=6.3514e-09; ring_edge=2.479e-10; ring_edge_ps=247.9; sharp_ref_in=6.0544e-09; sharp_ref_out=6.2789e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.2789e-09; sharp_edge=8.0219e-11; sharp_edge_ps=80.219; converter_delay_ps=224.34; converter_skew_ps=-0.15; trip=1.4172; converter_threshold_mv=-0.253<br>row converter_skew, met on the schematic: -0.15 ps (at least -1.5, at most 1.5) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | ring_ref_in=6.1273e-09; ring_ref_out=6.3742e-09; ring_tap_in=6.1273e-09; ring_tap_out=6.3742e-09; ring_edge=2.4965e-10; ring_edge_ps=249.65; sharp_ref_in=6.0544e-09; sharp_ref_out=6.3008e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.3008e-09; sharp_edge=8.0246e-11; sharp_edge_ps=80.246; converter_delay_ps=246.92; converter_skew_ps=0.599; trip=1.4168; converter_threshold_mv=-0.738<br>row converter_skew, met on the schematic: 0.599 ps (at least -1.5, at most 1.5) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | ring_ref_in=6.1271e-09; ring_ref_out=6.4264e-09; ring_tap_in=6.1271e-09; ring_tap_out=6.4264e-09; ring_edge=2.4716e-10; ring_edge_ps=247.16; sharp_ref_in=6.0544e-09; sharp_ref_out=6.3537e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.3537e-09; sharp_edge=8.0242e-11; sharp_edge_ps=80.242; converter_delay_ps=299.35; converter_skew_ps=0.042; trip=1.2832; converter_threshold_mv=0.744<br>row converter_skew, met on the schematic: 0.042 ps (at least -1.5, at most 1.5) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | ring_ref_in=6.1272e-09; ring_ref_out=6.4358e-09; ring_tap_in=6.1272e-09; ring_tap_out=6.4358e-09; ring_edge=2.4812e-10; ring_edge_ps=248.12; sharp_ref_in=6.0544e-09; sharp_ref_out=6.3629e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.3629e-09; sharp_edge=8.0257e-11; sharp_edge_ps=80.257; converter_delay_ps=308.61; converter_skew_ps=0.15; trip=1.2828; converter_threshold_mv=0.25<br>row converter_skew, met on the schematic: 0.15 ps (at least -1.5, at most 1.5) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | ring_ref_in=6.1273e-09; ring_ref_out=6.4279e-09; ring_tap_in=6.1273e-09; ring_tap_out=6.4279e-09; ring_edge=2.4877e-10; ring_edge_ps=248.77; sharp_ref_in=6.0544e-09; sharp_ref_out=6.3545e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.3545e-09; sharp_edge=8.0271e-11; sharp_edge_ps=80.271; converter_delay_ps=300.58; converter_skew_ps=0.552; trip=1.2827; converter_threshold_mv=0.249<br>row converter_skew, met on the schematic: 0.552 ps (at least -1.5, at most 1.5) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | ring_ref_in=6.1273e-09; ring_ref_out=6.4408e-09; ring_tap_in=6.1273e-09; ring_tap_out=6.4408e-09; ring_edge=2.4976e-10; ring_edge_ps=249.76; sharp_ref_in=6.0545e-09; sharp_ref_out=6.3672e-09; sharp_tap_in=6.0545e-09; sharp_tap_out=6.3672e-09; sharp_edge=8.0281e-11; sharp_edge_ps=80.281; converter_delay_ps=313.48; converter_skew_ps=0.69; trip=1.2827; converter_threshold_mv=0.249<br>row converter_skew, met on the schematic: 0.69 ps (at least -1.5, at most 1.5) at ss_1v71_85c_rchigh |

## linearity

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | search_code=27; trim_vctrl_v=0.84526; crossing_lag_ps=0.92; ring_period_ns=3.9646; interval_min_ps=51.547; interval_max_ps=71.555<br>row interval_min, met on the schematic: 51.5466 ps (at least 37.5) at ff_1v71_85c<br>row interval_max, met on the schematic: 71.5549 ps (at most 87.5) at ff_1v71_85c<br>row search_code, met on the schematic: 27 code (at least 2, at most 29) at ff_1v71_85c |
| ff_1v89_0c | 0 | search_code=17; trim_vctrl_v=0.92643; crossing_lag_ps=0.13; ring_period_ns=3.9701; interval_min_ps=51.611; interval_max_ps=73.118<br>row interval_min, met on the schematic: 51.6115 ps (at least 37.5) at ff_1v89_0c<br>row interval_max, met on the schematic: 73.1175 ps (at most 87.5) at ff_1v89_0c<br>row search_code, met on the schematic: 17 code (at least 2, at most 29) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 1 | search_code=31; trim_vctrl_v=0.98149; crossing_lag_ps=2.38; ring_period_ns=3.9543; interval_min_ps=50.766; interval_max_ps=72.376<br>row interval_min, met on the schematic: 50.7661 ps (at least 37.5) at ff_1v89_85c_rchigh<br>row interval_max, met on the schematic: 72.3757 ps (at most 87.5) at ff_1v89_85c_rchigh<br>row search_code, missed on the schematic: 31 code (at least 2, at most 29) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | search_code=9; trim_vctrl_v=0.79995; crossing_lag_ps=1.81; ring_period_ns=4.007; interval_min_ps=49.751; interval_max_ps=78.255<br>row interval_min, met on the schematic: 49.7512 ps (at least 37.5) at ss_1v71_0c_rclow<br>row interval_max, met on the schematic: 78.2555 ps (at most 87.5) at ss_1v71_0c_rclow<br>row search_code, met on the schematic: 9 code (at least 2, at most 29) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | search_code=15; trim_vctrl_v=0.85565; crossing_lag_ps=1.38; ring_period_ns=4.0019; interval_min_ps=50.127; interval_max_ps=77.366<br>row interval_min, met on the schematic: 50.1269 ps (at least 37.5) at ss_1v71_0c_typ<br>row interval_max, met on the schematic: 77.3663 ps (at most 87.5) at ss_1v71_0c_typ<br>row search_code, met on the schematic: 15 code (at least 2, at most 29) at ss_1v71_0c_typ |
| ss_1v71_85c | 1 | search_code=31; trim_vctrl_v=0.8878; crossing_lag_ps=0.66; ring_period_ns=3.9729; interval_min_ps=51.074; interval_max_ps=74.254<br>row interval_min, met on the schematic: 51.0736 ps (at least 37.5) at ss_1v71_85c<br>row interval_max, met on the schematic: 74.2538 ps (at most 87.5) at ss_1v71_85c<br>row search_code, missed on the schematic: 31 code (at least 2, at most 29) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 1 | the command of bench linearity exited with 1: linearity: ngspice reported 'Error: argument out of range for divide' on operating_point (see /work/main/build/signoff/rimtimer_crossings.sim.linearity/spec/linearity/ss_1v71_85c_rchigh/operating_point.log); see build/signoff/rimtimer_crossings.sim.linearity/spec/linearity/ss_1v71_85c_rchigh/command.log<br>row interval_min, not measured: 1 of 1 runs gave no value: at ss_1v71_85c_rchigh, the command of bench linearity exited with 1: linearity: ngspice reported 'Error: argument out of range for divide' on operating_point (see /work/main/build/signoff/rimtimer_crossings.sim.linearity/spec/linearity/ss_1v71_85c_rchigh/operating_point.log); see build/signoff/rimtimer_crossings.sim.linearity/spec/linearity/ss_1v71_85c_rchigh/command.log<br>row interval_max, not measured: 1 of 1 runs gave no value: at ss_1v71_85c_rchigh, the command of bench linearity exited with 1: linearity: ngspice reported 'Error: argument out of range for divide' on operating_point (see /work/main/build/signoff/rimtimer_crossings.sim.linearity/spec/linearity/ss_1v71_85c_rchigh/operating_point.log); see build/signoff/rimtimer_crossings.sim.linearity/spec/linearity/ss_1v71_85c_rchigh/command.log<br>row search_code, not measured: 1 of 1 runs gave no value: at ss_1v71_85c_rchigh, the command of bench linearity exited with 1: linearity: ngspice reported 'Error: argument out of range for divide' on operating_point (see /work/main/build/signoff/rimtimer_crossings.sim.linearity/spec/linearity/ss_1v71_85c_rchigh/operating_point.log); see build/signoff/rimtimer_crossings.sim.linearity/spec/linearity/ss_1v71_85c_rchigh/command.log |

## lock

| corner | exit | figures and rows |
|---|---|---|
| ss_1v71_85c_rchigh | 1 | divider_freq_mhz=250; ck_ref_delay_ns=2.0222; search_code=31; lock_vctrl_v=1.4223; phase_error_ps=85.711; ring_freq_mhz=240.33<br>row lock_time, not measured: 1 of 1 runs gave no value: at ss_1v71_85c_rchigh, no line 'lock_time_ns = number' was printed (only: divider_freq_mhz, ck_ref_delay_ns, search_code, lock_vctrl_v, phase_error_ps, ring_freq_mhz); see build/signoff/rimtimer_crossings.sim.lock/spec/lock/ss_1v71_85c_rchigh/command.log<br>row phase_error, missed on the schematic: 85.711 ps (at least -15, at most 15) at ss_1v71_85c_rchigh<br>row ring_frequency, missed on the schematic: 240.33 MHz (at least 242.5, at most 257.5) at ss_1v71_85c_rchigh<br>row conversion, not measured: 1 of 1 runs gave no value: at ss_1v71_85c_rchigh, no line 'code_error_lsb = number' was printed (only: divider_freq_mhz, ck_ref_delay_ns, search_code, lock_vctrl_v, phase_error_ps, ring_freq_mhz); see build/signoff/rimtimer_crossings.sim.lock/spec/lock/ss_1v71_85c_rchigh/command.log<br>row model_agreement, not measured: 1 of 1 runs gave no value: at ss_1v71_85c_rchigh, no line 'model_error_pct = number' was printed (only: divider_freq_mhz, ck_ref_delay_ns, search_code, lock_vctrl_v, phase_error_ps, ring_freq_mhz); see build/signoff/rimtimer_crossings.sim.lock/spec/lock/ss_1v71_85c_rchigh/command.log<br>row divider_frequency, met on the schematic: 250.002 MHz (at least 249.9, at most 250.1) at ss_1v71_85c_rchigh<br>row reference_delay, met on the schematic: 2.02218 ns (at least 1.95, at most 2.05) at ss_1v71_85c_rchigh<br>row lock_bubbles, not measured: 1 of 1 runs gave no value: at ss_1v71_85c_rchigh, no line 'bubbles = number' was printed (only: divider_freq_mhz, ck_ref_delay_ns, search_code, lock_vctrl_v, phase_error_ps, ring_freq_mhz); see build/signoff/rimtimer_crossings.sim.lock/spec/lock/ss_1v71_85c_rchigh/command.log |

## pfd

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | lead_1=6.4067e-08; lead_2=7.0072e-08; lead_3=6.9584e-08; lead_4=1.71; lead_5=1.71; lead_6=1.71; lead_7=1.71; lead_8=1.71; near_1=7.0497e-08; near_2=7.0067e-08; near_3=1.71; near_4=1.71; near_5=1.71; near_6=1.0542e-07; near_7=7.8598e-08; near_8=7.0402e-08; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=1; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 124.04 ps (at most 200) at ff_1v71_85c<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ff_1v71_85c<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ff_1v71_85c |
| ff_1v89_0c | 0 | lead_1=-1.3252e-09; lead_2=6.0734e-09; lead_3=3.892e-09; lead_4=1.89; lead_5=1.89; lead_6=1.89; lead_7=1.89; lead_8=1.89; near_1=5.1371e-09; near_2=6.0862e-09; near_3=1.89; near_4=1.89; near_5=1.89; near_6=1.5482e-08; near_7=1.018e-08; near_8=6.1589e-09; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=1; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 102.3 ps (at most 200) at ff_1v89_0c<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ff_1v89_0c<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | lead_1=7.4256e-08; lead_2=8.5816e-08; lead_3=8.4882e-08; lead_4=1.89; lead_5=1.89; lead_6=1.89; lead_7=1.89; lead_8=1.89; near_1=8.6462e-08; near_2=8.582e-08; near_3=1.89; near_4=1.89; near_5=1.89; near_6=1.1054e-07; near_7=8.8875e-08; near_8=8.6443e-08; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=1; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 107.71 ps (at most 200) at ff_1v89_85c_rchigh<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ff_1v89_85c_rchigh<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | lead_1=1.7977e-09; lead_2=4.0082e-09; lead_3=3.985e-09; lead_4=9.134e-09; lead_5=1.71; lead_6=1.71; lead_7=1.71; lead_8=1.71; near_1=4.2807e-09; near_2=4.084e-09; near_3=1.71; near_4=1.71; near_5=1.71; near_6=1.7377e-07; near_7=9.1217e-09; near_8=7.485e-09; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=0; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 158.72 ps (at most 200) at ss_1v71_0c_rclow<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ss_1v71_0c_rclow<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | lead_1=8.1668e-09; lead_2=7.5844e-09; lead_3=4.8695e-09; lead_4=6.3671e-09; lead_5=1.71; lead_6=1.71; lead_7=1.71; lead_8=1.71; near_1=4.3084e-09; near_2=7.5624e-09; near_3=1.71; near_4=1.71; near_5=1.71; near_6=1.9614e-07; near_7=1.529e-08; near_8=9.5985e-09; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=0; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 158.71 ps (at most 200) at ss_1v71_0c_typ<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ss_1v71_0c_typ<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | lead_1=4.2691e-09; lead_2=5.795e-09; lead_3=1.3542e-08; lead_4=1.71; lead_5=1.71; lead_6=1.71; lead_7=1.71; lead_8=1.71; near_1=6.5917e-09; near_2=5.8016e-09; near_3=1.71; near_4=1.71; near_5=1.71; near_6=4.3043e-07; near_7=2.6104e-08; near_8=1.9054e-08; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=1; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 166.2 ps (at most 200) at ss_1v71_85c<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ss_1v71_85c<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | lead_1=2.5879e-09; lead_2=9.3682e-09; lead_3=1.0754e-08; lead_4=1.71; lead_5=1.71; lead_6=1.71; lead_7=1.71; lead_8=1.71; near_1=5.5631e-09; near_2=9.3885e-09; near_3=1.71; near_4=1.71; near_5=1.71; near_6=4.7459e-07; near_7=2.8713e-08; near_8=2.2462e-08; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=1; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 166.18 ps (at most 200) at ss_1v71_85c_rchigh<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ss_1v71_85c_rchigh<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ss_1v71_85c_rchigh |

## pump

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | current_up=9.4858e-05; current_dn=9.4842e-05; pump_up_ua=94.858; pump_dn_ua=94.842; pump_mismatch_pct=1.3176; charge_low=3.5447e-16; charge_mid=3.3559e-16; charge_top=3.4875e-16; charge_park=-6.4778e-21; supply_off=-2.9186e-07; pump_charge_fc=-0.33559; pump_charge_low_fc=-0.35447; pump_charge_top_fc=-0.34875; pump_hold_charge_fc=6.4778e-06; pump_pd_na=291.86; pump_offset_ps=3.7372<br>row pump_mismatch, met on the schematic: 1.317567 % (at most 3) at ff_1v71_85c |
| ff_1v89_0c | 0 | current_up=9.7437e-05; current_dn=9.7668e-05; pump_up_ua=97.437; pump_dn_ua=97.668; pump_mismatch_pct=1.2574; charge_low=4.2583e-16; charge_mid=5.5141e-16; charge_top=4.9644e-16; charge_park=5.9605e-22; supply_off=-7.0799e-09; pump_charge_fc=-0.55141; pump_charge_low_fc=-0.42583; pump_charge_top_fc=-0.49644; pump_hold_charge_fc=-5.9605e-07; pump_pd_na=7.0799; pump_offset_ps=5.6525<br>row pump_mismatch, met on the schematic: 1.257385 % (at most 3) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | current_up=9.7703e-05; current_dn=9.8033e-05; pump_up_ua=97.703; pump_dn_ua=98.033; pump_mismatch_pct=1.261; charge_low=4.1821e-16; charge_mid=4.8109e-16; charge_top=3.7559e-16; charge_park=-9.4403e-21; supply_off=-4.2469e-07; pump_charge_fc=-0.48109; pump_charge_low_fc=-0.41821; pump_charge_top_fc=-0.37559; pump_hold_charge_fc=9.4403e-06; pump_pd_na=424.69; pump_offset_ps=4.9157<br>row pump_mismatch, met on the schematic: 1.261002 % (at most 3) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | current_up=9.4115e-05; current_dn=9.4058e-05; pump_up_ua=94.115; pump_dn_ua=94.058; pump_mismatch_pct=0.8511; charge_low=-1.1833e-16; charge_mid=-1.4199e-16; charge_top=-5.2071e-17; charge_park=7.8684e-22; supply_off=-5.2509e-11; pump_charge_fc=0.14199; pump_charge_low_fc=0.11833; pump_charge_top_fc=0.052071; pump_hold_charge_fc=-7.8685e-07; pump_pd_na=0.052509; pump_offset_ps=1.5091<br>row pump_mismatch, met on the schematic: 0.8511002 % (at most 3) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | current_up=9.4115e-05; current_dn=9.4058e-05; pump_up_ua=94.115; pump_dn_ua=94.058; pump_mismatch_pct=0.8511; charge_low=-1.1511e-16; charge_mid=-1.3865e-16; charge_top=-4.9744e-17; charge_park=7.8071e-22; supply_off=-5.251e-11; pump_charge_fc=0.13865; pump_charge_low_fc=0.11511; pump_charge_top_fc=0.049744; pump_hold_charge_fc=-7.8071e-07; pump_pd_na=0.05251; pump_offset_ps=1.4736<br>row pump_mismatch, met on the schematic: 0.8511002 % (at most 3) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | current_up=9.4649e-05; current_dn=9.4554e-05; pump_up_ua=94.649; pump_dn_ua=94.554; pump_mismatch_pct=1.2897; charge_low=-3.2799e-16; charge_mid=-3.7734e-16; charge_top=-4.0684e-16; charge_park=-3.7108e-21; supply_off=-3.998e-09; pump_charge_fc=0.37734; pump_charge_low_fc=0.32799; pump_charge_top_fc=0.40684; pump_hold_charge_fc=3.7108e-06; pump_pd_na=3.998; pump_offset_ps=4.3006<br>row pump_mismatch, met on the schematic: 1.289659 % (at most 3) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | current_up=9.4649e-05; current_dn=9.4554e-05; pump_up_ua=94.649; pump_dn_ua=94.554; pump_mismatch_pct=1.2897; charge_low=-3.2617e-16; charge_mid=-3.7464e-16; charge_top=-4.0306e-16; charge_park=-3.715e-21; supply_off=-3.9981e-09; pump_charge_fc=0.37464; pump_charge_low_fc=0.32617; pump_charge_top_fc=0.40306; pump_hold_charge_fc=3.715e-06; pump_pd_na=3.9981; pump_offset_ps=4.2606<br>row pump_mismatch, met on the schematic: 1.289659 % (at most 3) at ss_1v71_85c_rchigh |

## slice

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | supply_powerdown=-1.0373e-09; slice_powerdown_na=0.51863; hit1=6.1475e-09; hit2=1.1147e-08; hit3=1.6147e-08; hit4=2.1148e-08; held1=6.6325e-09; held2=1.1603e-08; held3=1.6753e-08; held4=2.1689e-08; slice_delay_p10_ps=484.94; slice_delay_m10_ps=455.24; slice_delay_p2_ps=605.84; slice_delay_m2_ps=541.17; code_p10=1.71; code_m10=1.0899e-07; code_p2=1.71; code_m2=1.0899e-07; partner_p10=7.0579e-08; partner_m10=1.71; partner_p2=1.0899e-07; partner_m2=1.71; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.5429e-16; charge_low_down=4.5299e-16; charge_high_up=-4.5409e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ff_1v71_85c<br>row hit_load, met on the schematic: 0.0563504 % (at most 1) at ff_1v71_85c |
| ff_1v89_0c | 0 | supply_powerdown=-2.0911e-10; slice_powerdown_na=0.10456; hit1=6.1349e-09; hit2=1.1135e-08; hit3=1.6135e-08; hit4=2.1135e-08; held1=6.5252e-09; held2=1.1471e-08; held3=1.6595e-08; held4=2.1538e-08; slice_delay_p10_ps=390.31; slice_delay_m10_ps=335.88; slice_delay_p2_ps=460.1; slice_delay_m2_ps=402.63; code_p10=1.89; code_m10=1.8997e-08; code_p2=1.89; code_m2=1.8997e-08; partner_p10=5.7022e-09; partner_m10=1.89; partner_p2=1.8997e-08; partner_m2=1.89; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.5692e-16; charge_low_down=4.5555e-16; charge_high_up=-4.5676e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ff_1v89_0c<br>row hit_load, met on the schematic: 0.0473292 % (at most 1) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | supply_powerdown=-1.301e-09; slice_powerdown_na=0.65048; hit1=6.1371e-09; hit2=1.1137e-08; hit3=1.6137e-08; hit4=2.1137e-08; held1=6.5522e-09; held2=1.1524e-08; held3=1.6652e-08; held4=2.1596e-08; slice_delay_p10_ps=415.04; slice_delay_m10_ps=386.59; slice_delay_p2_ps=514.79; slice_delay_m2_ps=458.8; code_p10=1.89; code_m10=1.2157e-07; code_p2=1.89; code_m2=1.2157e-07; partner_p10=8.6525e-08; partner_m10=1.89; partner_p2=1.2157e-07; partner_m2=1.89; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.6371e-16; charge_low_down=4.6145e-16; charge_high_up=-4.6335e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ff_1v89_85c_rchigh<br>row hit_load, met on the schematic: 0.0932335 % (at most 1) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | supply_powerdown=-1.416e-10; slice_powerdown_na=0.070803; hit1=6.1833e-09; hit2=1.1183e-08; hit3=1.6183e-08; hit4=2.1183e-08; held1=6.8706e-09; held2=1.1788e-08; held3=1.7054e-08; held4=2.1949e-08; slice_delay_p10_ps=687.25; slice_delay_m10_ps=604.73; slice_delay_p2_ps=870.35; slice_delay_m2_ps=765.72; code_p10=1.71; code_m10=2.8708e-08; code_p2=1.71; code_m2=2.8707e-08; partner_p10=3.6607e-09; partner_m10=1.71; partner_p2=2.8707e-08; partner_m2=1.71; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.4932e-16; charge_low_down=4.4883e-16; charge_high_up=-4.4929e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ss_1v71_0c_rclow<br>row hit_load, met on the schematic: 0.0113409 % (at most 1) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | supply_powerdown=-1.4161e-10; slice_powerdown_na=0.070803; hit1=6.1833e-09; hit2=1.1183e-08; hit3=1.6183e-08; hit4=2.1183e-08; held1=6.8297e-09; held2=1.1791e-08; held3=1.7058e-08; held4=2.1953e-08; slice_delay_p10_ps=646.37; slice_delay_m10_ps=607.9; slice_delay_p2_ps=874.33; slice_delay_m2_ps=769.71; code_p10=1.71; code_m10=2.8708e-08; code_p2=1.71; code_m2=2.8707e-08; partner_p10=3.6613e-09; partner_m10=1.71; partner_p2=2.8707e-08; partner_m2=1.71; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.599e-16; charge_low_down=4.5898e-16; charge_high_up=-4.5983e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ss_1v71_0c_typ<br>row hit_load, met on the schematic: 0.0211749 % (at most 1) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | supply_powerdown=-1.9561e-10; slice_powerdown_na=0.097805; hit1=6.1769e-09; hit2=1.1177e-08; hit3=1.6177e-08; hit4=2.1177e-08; held1=6.9234e-09; held2=1.182e-08; held3=1.7039e-08; held4=2.1946e-08; slice_delay_p10_ps=746.51; slice_delay_m10_ps=643.48; slice_delay_p2_ps=861.91; slice_delay_m2_ps=768.66; code_p10=1.71; code_m10=1.4851e-08; code_p2=1.71; code_m2=1.485e-08; partner_p10=4.9538e-09; partner_m10=1.71; partner_p2=1.485e-08; partner_m2=1.71; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.562e-16; charge_low_down=4.5536e-16; charge_high_up=-4.561e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ss_1v71_85c<br>row hit_load, met on the schematic: 0.0277036 % (at most 1) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 1 | supply_powerdown=-1.9561e-10; slice_powerdown_na=0.097805; hit1=6.1769e-09; hit2=1.1177e-08; hit3=1.6177e-08; hit4=2.1177e-08; held1=1.7043e-08; held2=2.1949e-08; held3=1.7043e-08; held4=2.1949e-08; slice_delay_p10_ps=10866; slice_delay_m10_ps=10772; slice_delay_p2_ps=865.82; slice_delay_m2_ps=772.49; code_p10=4.9538e-09; code_m10=4.9542e-09; code_p2=1.71; code_m2=1.4851e-08; partner_p10=1.71; partner_m10=1.71; partner_p2=1.4833e-08; partner_m2=1.71; slice_code_p10=0; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=2; charge_low_up=-4.6774e-16; charge_low_down=4.6668e-16; charge_high_up=-4.6756e-16 and 11 more<br>row slice_decisions, missed on the schematic: 2 errors (at most 0) at ss_1v71_85c_rchigh<br>row hit_load, met on the schematic: 0.0433988 % (at most 1) at ss_1v71_85c_rchigh |

## stability

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | replica_ugf=5.6003e+07; replica_phase_ugf=-95.163; replica_pm_deg=84.837; replica_ugf_mhz=56.003; ugf_ql=9.9126e+07; phase_ugf_ql=-104.35; dc_gain_ql=20.275; pm_ql=75.649; ugf_qm=1.441e+08; phase_ugf_qm=-112.72; dc_gain_qm=43.961; pm_qm=67.28; ugf_qt=1.3305e+08; phase_ugf_qt=-111.37; dc_gain_qt=33.891; pm_qt=68.634; ugf_bl=1.0362e+08; phase_ugf_bl=-112.74; dc_gain_bl=66.556; pm_bl=67.259; ugf_bm=1.5313e+08; phase_ugf_bm=-116.82; dc_gain_bm=71.102; pm_bm=63.179; ugf_bt=1.4683e+08; phase_ugf_bt=-116.86; dc_gain_bt=66.476; pm_bt=63.143; pump_pm_deg=63.143; pump_ugf_mhz=146.83 and 4 more<br>row replica_stability, met on the schematic: 84.83715 deg (at least 45) at ff_1v71_85c<br>row pump_stability, met on the schematic: 63.1432 deg (at least 45) at ff_1v71_85c<br>row unit_stability, met on the schematic: 67.2414 deg (at least 45) at ff_1v71_85c |
| ff_1v89_0c | 0 | replica_ugf=7.4761e+07; replica_phase_ugf=-96.442; replica_pm_deg=83.558; replica_ugf_mhz=74.761; ugf_ql=1.079e+08; phase_ugf_ql=-104.94; dc_gain_ql=22.736; pm_ql=75.055; ugf_qm=1.815e+08; phase_ugf_qm=-115.53; dc_gain_qm=50.339; pm_qm=64.469; ugf_qt=1.5316e+08; phase_ugf_qt=-113.76; dc_gain_qt=47.218; pm_qt=66.24; ugf_bl=1.1488e+08; phase_ugf_bl=-113.4; dc_gain_bl=75.692; pm_bl=66.596; ugf_bm=1.8792e+08; phase_ugf_bm=-119.13; dc_gain_bm=82.563; pm_bm=60.87; ugf_bt=1.638e+08; phase_ugf_bt=-118.01; dc_gain_bt=77.045; pm_bt=61.99; pump_pm_deg=60.87; pump_ugf_mhz=187.92 and 4 more<br>row replica_stability, met on the schematic: 83.55791 deg (at least 45) at ff_1v89_0c<br>row pump_stability, met on the schematic: 60.8699 deg (at least 45) at ff_1v89_0c<br>row unit_stability, met on the schematic: 63.8433 deg (at least 45) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | replica_ugf=4.5374e+07; replica_phase_ugf=-94.048; replica_pm_deg=85.952; replica_ugf_mhz=45.374; ugf_ql=9.4216e+07; phase_ugf_ql=-103.26; dc_gain_ql=20.037; pm_ql=76.737; ugf_qm=1.3656e+08; phase_ugf_qm=-110.91; dc_gain_qm=40.391; pm_qm=69.089; ugf_qt=1.3215e+08; phase_ugf_qt=-110.98; dc_gain_qt=40.861; pm_qt=69.021; ugf_bl=9.8864e+07; phase_ugf_bl=-111.76; dc_gain_bl=69.202; pm_bl=68.236; ugf_bm=1.4663e+08; phase_ugf_bm=-115.75; dc_gain_bm=75.557; pm_bm=64.25; ugf_bt=1.4686e+08; phase_ugf_bt=-115.8; dc_gain_bt=69.838; pm_bt=64.203; pump_pm_deg=64.203; pump_ugf_mhz=146.86 and 4 more<br>row replica_stability, met on the schematic: 85.95182 deg (at least 45) at ff_1v89_85c_rchigh<br>row pump_stability, met on the schematic: 64.2032 deg (at least 45) at ff_1v89_85c_rchigh<br>row unit_stability, met on the schematic: 66.5509 deg (at least 45) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | replica_ugf=1.492e+08; replica_phase_ugf=-96.848; replica_pm_deg=83.152; replica_ugf_mhz=149.2; ugf_ql=1.1044e+08; phase_ugf_ql=-109.3; dc_gain_ql=26.487; pm_ql=70.696; ugf_qm=1.4207e+08; phase_ugf_qm=-114.06; dc_gain_qm=57.92; pm_qm=65.945; ugf_qt=1.0902e+08; phase_ugf_qt=-99.983; dc_gain_qt=35.744; pm_qt=80.017; ugf_bl=1.1579e+08; phase_ugf_bl=-116.92; dc_gain_bl=82.823; pm_bl=63.08; ugf_bm=1.3664e+08; phase_ugf_bm=-116.54; dc_gain_bm=85.96; pm_bm=63.462; ugf_bt=1.1925e+08; phase_ugf_bt=-104.19; dc_gain_bt=82.53; pm_bt=75.814; pump_pm_deg=63.08; pump_ugf_mhz=115.79 and 4 more<br>row replica_stability, met on the schematic: 83.15161 deg (at least 45) at ss_1v71_0c_rclow<br>row pump_stability, met on the schematic: 63.0796 deg (at least 45) at ss_1v71_0c_rclow<br>row unit_stability, met on the schematic: 68.9323 deg (at least 45) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | replica_ugf=1.5343e+08; replica_phase_ugf=-106.49; replica_pm_deg=73.514; replica_ugf_mhz=153.43; ugf_ql=1.0114e+08; phase_ugf_ql=-107.75; dc_gain_ql=26.487; pm_ql=72.246; ugf_qm=1.3158e+08; phase_ugf_qm=-112.74; dc_gain_qm=57.92; pm_qm=67.256; ugf_qt=9.9628e+07; phase_ugf_qt=-99.306; dc_gain_qt=35.744; pm_qt=80.694; ugf_bl=1.0584e+08; phase_ugf_bl=-115.09; dc_gain_bl=82.823; pm_bl=64.91; ugf_bm=1.2591e+08; phase_ugf_bm=-115.26; dc_gain_bm=85.959; pm_bm=64.74; ugf_bt=1.0848e+08; phase_ugf_bt=-103.29; dc_gain_bt=82.53; pm_bt=76.707; pump_pm_deg=64.74; pump_ugf_mhz=125.91 and 4 more<br>row replica_stability, met on the schematic: 73.5137 deg (at least 45) at ss_1v71_0c_typ<br>row pump_stability, met on the schematic: 64.7404 deg (at least 45) at ss_1v71_0c_typ<br>row unit_stability, met on the schematic: 68.6523 deg (at least 45) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | replica_ugf=8.6122e+07; replica_phase_ugf=-99.11; replica_pm_deg=80.89; replica_ugf_mhz=86.122; ugf_ql=9.5718e+07; phase_ugf_ql=-105.71; dc_gain_ql=18.831; pm_ql=74.291; ugf_qm=1.4188e+08; phase_ugf_qm=-115.63; dc_gain_qm=49.2; pm_qm=64.367; ugf_qt=1.0612e+08; phase_ugf_qt=-108.79; dc_gain_qt=29.524; pm_qt=71.214; ugf_bl=1e+08; phase_ugf_bl=-114.42; dc_gain_bl=73.794; pm_bl=65.583; ugf_bm=1.4197e+08; phase_ugf_bm=-118.48; dc_gain_bm=79.093; pm_bm=61.517; ugf_bt=1.1438e+08; phase_ugf_bt=-114.34; dc_gain_bt=73.439; pm_bt=65.665; pump_pm_deg=61.517; pump_ugf_mhz=141.97 and 4 more<br>row replica_stability, met on the schematic: 80.88981 deg (at least 45) at ss_1v71_85c<br>row pump_stability, met on the schematic: 61.5172 deg (at least 45) at ss_1v71_85c<br>row unit_stability, met on the schematic: 70.3545 deg (at least 45) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | replica_ugf=8.0245e+07; replica_phase_ugf=-99.085; replica_pm_deg=80.915; replica_ugf_mhz=80.245; ugf_ql=8.7891e+07; phase_ugf_ql=-104.36; dc_gain_ql=18.831; pm_ql=75.64; ugf_qm=1.3134e+08; phase_ugf_qm=-114.03; dc_gain_qm=49.2; pm_qm=65.969; ugf_qt=9.831e+07; phase_ugf_qt=-107.63; dc_gain_qt=29.524; pm_qt=72.37; ugf_bl=9.1886e+07; phase_ugf_bl=-112.85; dc_gain_bl=73.794; pm_bl=67.148; ugf_bm=1.3109e+08; phase_ugf_bm=-116.84; dc_gain_bm=79.093; pm_bm=63.157; ugf_bt=1.057e+08; phase_ugf_bt=-113.08; dc_gain_bt=73.439; pm_bt=66.925; pump_pm_deg=63.157; pump_ugf_mhz=131.09 and 4 more<br>row replica_stability, met on the schematic: 80.91491 deg (at least 45) at ss_1v71_85c_rchigh<br>row pump_stability, met on the schematic: 63.1574 deg (at least 45) at ss_1v71_85c_rchigh<br>row unit_stability, met on the schematic: 70.6558 deg (at least 45) at ss_1v71_85c_rchigh |

## startup

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | settle_ns=40.383; dac_step_settle_ns=4.1143<br>row startup, met on the schematic: 40.3826 ns (at most 150) at ff_1v71_85c<br>row dac_step, met on the schematic: 4.11432 ns (at most 12) at ff_1v71_85c<br>row startup_wait, met on the schematic: 40.3826 ns (at most 70) at ff_1v71_85c |
| ff_1v89_0c | 0 | settle_ns=34.792; dac_step_settle_ns=0.039678<br>row startup, met on the schematic: 34.7916 ns (at most 150) at ff_1v89_0c<br>row dac_step, met on the schematic: 0.0396777 ns (at most 12) at ff_1v89_0c<br>row startup_wait, met on the schematic: 34.7916 ns (at most 70) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | settle_ns=45.467; dac_step_settle_ns=3.6141<br>row startup, met on the schematic: 45.4665 ns (at most 150) at ff_1v89_85c_rchigh<br>row dac_step, met on the schematic: 3.61415 ns (at most 12) at ff_1v89_85c_rchigh<br>row startup_wait, met on the schematic: 45.4665 ns (at most 70) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | settle_ns=51.82; dac_step_settle_ns=0.16674<br>row startup, met on the schematic: 51.8199 ns (at most 150) at ss_1v71_0c_rclow<br>row dac_step, met on the schematic: 0.166737 ns (at most 12) at ss_1v71_0c_rclow<br>row startup_wait, met on the schematic: 51.8199 ns (at most 70) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | settle_ns=49.938; dac_step_settle_ns=0.66195<br>row startup, met on the schematic: 49.9381 ns (at most 150) at ss_1v71_0c_typ<br>row dac_step, met on the schematic: 0.661953 ns (at most 12) at ss_1v71_0c_typ<br>row startup_wait, met on the schematic: 49.9381 ns (at most 70) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | settle_ns=46.168; dac_step_settle_ns=0.71736<br>row startup, met on the schematic: 46.1683 ns (at most 150) at ss_1v71_85c<br>row dac_step, met on the schematic: 0.717362 ns (at most 12) at ss_1v71_85c<br>row startup_wait, met on the schematic: 46.1683 ns (at most 70) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | settle_ns=47.585; dac_step_settle_ns=0.51685<br>row startup, met on the schematic: 47.5853 ns (at most 150) at ss_1v71_85c_rchigh<br>row dac_step, met on the schematic: 0.516854 ns (at most 12) at ss_1v71_85c_rchigh<br>row startup_wait, met on the schematic: 47.5853 ns (at most 70) at ss_1v71_85c_rchigh |
