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
| ff_1v71_85c | 0 | tail_code0_ua=187.42; tail_code31_ua=357.42; tail_lsb_ua=5.4839; fine_steps_up=4.862; fine_steps_down=3.8721; bias_power_mw=0.62621; bias_powerdown_ua=0.031972; lp_rise0=1.8128e-08; tap_rise0=2.1192e-08; lp_fall0=2.2128e-08; tap_fall0=2.5211e-08; line_delay_code0_ns=3.0737; lp_rise31=1.7604e-08; tap_rise31=1.9015e-08; lp_fall31=2.1605e-08; tap_fall31=2.3018e-08; line_delay_code31_ns=1.4115<br>row fine_range_up, met on the schematic: 4.862048 steps (at least 2.5) at ff_1v71_85c<br>row fine_range_down, met on the schematic: 3.87206 steps (at least 2.5) at ff_1v71_85c<br>row line_delay_code0, met on the schematic: 3.07365 ns (at least 0.5, at most 3.7) at ff_1v71_85c<br>row line_delay_code31, met on the schematic: 1.41154 ns (at least 0.5, at most 3.7) at ff_1v71_85c<br>row bias_power, met on the schematic: 0.626215 mW (at most 1) at ff_1v71_85c |
| ff_1v89_0c | 0 | tail_code0_ua=225.78; tail_code31_ua=432.65; tail_lsb_ua=6.673; fine_steps_up=5.2273; fine_steps_down=5.052; bias_power_mw=0.78309; bias_powerdown_ua=0.0013455; lp_rise0=1.8105e-08; tap_rise0=2.0762e-08; lp_fall0=2.2105e-08; tap_fall0=2.4775e-08; line_delay_code0_ns=2.664; lp_rise31=1.7557e-08; tap_rise31=1.8738e-08; lp_fall31=2.1559e-08; tap_fall31=2.274e-08; line_delay_code31_ns=1.1809<br>row fine_range_up, met on the schematic: 5.227309 steps (at least 2.5) at ff_1v89_0c<br>row fine_range_down, met on the schematic: 5.051976 steps (at least 2.5) at ff_1v89_0c<br>row line_delay_code0, met on the schematic: 2.664015 ns (at least 0.5, at most 3.7) at ff_1v89_0c<br>row line_delay_code31, met on the schematic: 1.180905 ns (at least 0.5, at most 3.7) at ff_1v89_0c<br>row bias_power, met on the schematic: 0.783093 mW (at most 1) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | tail_code0_ua=194.53; tail_code31_ua=366.74; tail_lsb_ua=5.555; fine_steps_up=5.2827; fine_steps_down=5.33; bias_power_mw=0.69998; bias_powerdown_ua=0.04493; lp_rise0=1.7975e-08; tap_rise0=2.0597e-08; lp_fall0=2.1979e-08; tap_fall0=2.4616e-08; line_delay_code0_ns=2.6291; lp_rise31=1.772e-08; tap_rise31=1.9198e-08; lp_fall31=2.172e-08; tap_fall31=2.3201e-08; line_delay_code31_ns=1.4792<br>row fine_range_up, met on the schematic: 5.282659 steps (at least 2.5) at ff_1v89_85c_rchigh<br>row fine_range_down, met on the schematic: 5.330004 steps (at least 2.5) at ff_1v89_85c_rchigh<br>row line_delay_code0, met on the schematic: 2.62907 ns (at least 0.5, at most 3.7) at ff_1v89_85c_rchigh<br>row line_delay_code31, met on the schematic: 1.47916 ns (at least 0.5, at most 3.7) at ff_1v89_85c_rchigh<br>row bias_power, met on the schematic: 0.699982 mW (at most 1) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | tail_code0_ua=241.82; tail_code31_ua=458.19; tail_lsb_ua=6.9796; fine_steps_up=3.9836; fine_steps_down=2.7171; bias_power_mw=0.72215; bias_powerdown_ua=0.00041855; lp_rise0=1.7841e-08; tap_rise0=2.023e-08; lp_fall0=2.1846e-08; tap_fall0=2.4234e-08; line_delay_code0_ns=2.3883; lp_rise31=1.7475e-08; tap_rise31=1.8753e-08; lp_fall31=2.1479e-08; tap_fall31=2.2754e-08; line_delay_code31_ns=1.2764<br>row fine_range_up, met on the schematic: 3.983602 steps (at least 2.5) at ss_1v71_0c_rclow<br>row fine_range_down, met on the schematic: 2.717056 steps (at least 2.5) at ss_1v71_0c_rclow<br>row line_delay_code0, met on the schematic: 2.388315 ns (at least 0.5, at most 3.7) at ss_1v71_0c_rclow<br>row line_delay_code31, met on the schematic: 1.276405 ns (at least 0.5, at most 3.7) at ss_1v71_0c_rclow<br>row bias_power, met on the schematic: 0.722155 mW (at most 1) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | tail_code0_ua=213.8; tail_code31_ua=409.26; tail_lsb_ua=6.3051; fine_steps_up=4.4921; fine_steps_down=3.0658; bias_power_mw=0.64138; bias_powerdown_ua=0.00041855; lp_rise0=1.802e-08; tap_rise0=2.0763e-08; lp_fall0=2.2021e-08; tap_fall0=2.4765e-08; line_delay_code0_ns=2.7435; lp_rise31=1.7557e-08; tap_rise31=1.892e-08; lp_fall31=2.1559e-08; tap_fall31=2.2922e-08; line_delay_code31_ns=1.3631<br>row fine_range_up, met on the schematic: 4.49208 steps (at least 2.5) at ss_1v71_0c_typ<br>row fine_range_down, met on the schematic: 3.065774 steps (at least 2.5) at ss_1v71_0c_typ<br>row line_delay_code0, met on the schematic: 2.74348 ns (at least 0.5, at most 3.7) at ss_1v71_0c_typ<br>row line_delay_code31, met on the schematic: 1.36305 ns (at least 0.5, at most 3.7) at ss_1v71_0c_typ<br>row bias_power, met on the schematic: 0.641376 mW (at most 1) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | tail_code0_ua=206.22; tail_code31_ua=383.72; tail_lsb_ua=5.7259; fine_steps_up=4.5149; fine_steps_down=3.2741; bias_power_mw=0.65146; bias_powerdown_ua=0.0016021; lp_rise0=1.8136e-08; tap_rise0=2.1196e-08; lp_fall0=2.2141e-08; tap_fall0=2.5201e-08; line_delay_code0_ns=3.0604; lp_rise31=1.759e-08; tap_rise31=1.9115e-08; lp_fall31=2.1593e-08; tap_fall31=2.3117e-08; line_delay_code31_ns=1.5243<br>row fine_range_up, met on the schematic: 4.514921 steps (at least 2.5) at ss_1v71_85c<br>row fine_range_down, met on the schematic: 3.274069 steps (at least 2.5) at ss_1v71_85c<br>row line_delay_code0, met on the schematic: 3.06037 ns (at least 0.5, at most 3.7) at ss_1v71_85c<br>row line_delay_code31, met on the schematic: 1.52434 ns (at least 0.5, at most 3.7) at ss_1v71_85c<br>row bias_power, met on the schematic: 0.651457 mW (at most 1) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | tail_code0_ua=186.11; tail_code31_ua=348.99; tail_lsb_ua=5.2542; fine_steps_up=4.8552; fine_steps_down=3.5027; bias_power_mw=0.5858; bias_powerdown_ua=0.0016021; lp_rise0=1.8392e-08; tap_rise0=2.1876e-08; lp_fall0=2.2392e-08; tap_fall0=2.5881e-08; line_delay_code0_ns=3.4863; lp_rise31=1.7712e-08; tap_rise31=1.9383e-08; lp_fall31=2.1715e-08; tap_fall31=2.3383e-08; line_delay_code31_ns=1.6696<br>row fine_range_up, met on the schematic: 4.855199 steps (at least 2.5) at ss_1v71_85c_rchigh<br>row fine_range_down, met on the schematic: 3.502747 steps (at least 2.5) at ss_1v71_85c_rchigh<br>row line_delay_code0, met on the schematic: 3.48627 ns (at least 0.5, at most 3.7) at ss_1v71_85c_rchigh<br>row line_delay_code31, met on the schematic: 1.66955 ns (at least 0.5, at most 3.7) at ss_1v71_85c_rchigh<br>row bias_power, met on the schematic: 0.585799 mW (at most 1) at ss_1v71_85c_rchigh |

## linearity

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | search_code=18; trim_vctrl_v=0.86757; crossing_lag_ps=4.43; ring_period_ns=3.9703; interval_min_ps=51.561; interval_max_ps=71.616<br>row interval_min, met on the schematic: 51.5612 ps (at least 37.5) at ff_1v71_85c<br>row interval_max, met on the schematic: 71.6161 ps (at most 87.5) at ff_1v71_85c<br>row search_code, met on the schematic: 18 code (at least 2, at most 29) at ff_1v71_85c |
| ff_1v89_0c | 0 | search_code=12; trim_vctrl_v=0.95564; crossing_lag_ps=3.08; ring_period_ns=3.9741; interval_min_ps=51.575; interval_max_ps=73.333<br>row interval_min, met on the schematic: 51.5754 ps (at least 37.5) at ff_1v89_0c<br>row interval_max, met on the schematic: 73.3331 ps (at most 87.5) at ff_1v89_0c<br>row search_code, met on the schematic: 12 code (at least 2, at most 29) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | search_code=21; trim_vctrl_v=0.93637; crossing_lag_ps=8.29; ring_period_ns=3.9642; interval_min_ps=50.959; interval_max_ps=72.52<br>row interval_min, met on the schematic: 50.9595 ps (at least 37.5) at ff_1v89_85c_rchigh<br>row interval_max, met on the schematic: 72.5203 ps (at most 87.5) at ff_1v89_85c_rchigh<br>row search_code, met on the schematic: 21 code (at least 2, at most 29) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | search_code=6; trim_vctrl_v=0.83971; crossing_lag_ps=0.77; ring_period_ns=4.0048; interval_min_ps=49.705; interval_max_ps=78.322<br>row interval_min, met on the schematic: 49.7054 ps (at least 37.5) at ss_1v71_0c_rclow<br>row interval_max, met on the schematic: 78.3218 ps (at most 87.5) at ss_1v71_0c_rclow<br>row search_code, met on the schematic: 6 code (at least 2, at most 29) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | search_code=10; trim_vctrl_v=0.84604; crossing_lag_ps=0.55; ring_period_ns=4; interval_min_ps=50.098; interval_max_ps=77.538<br>row interval_min, met on the schematic: 50.0983 ps (at least 37.5) at ss_1v71_0c_typ<br>row interval_max, met on the schematic: 77.5385 ps (at most 87.5) at ss_1v71_0c_typ<br>row search_code, met on the schematic: 10 code (at least 2, at most 29) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | search_code=20; trim_vctrl_v=0.82075; crossing_lag_ps=0.83; ring_period_ns=3.9731; interval_min_ps=51.08; interval_max_ps=74.232<br>row interval_min, met on the schematic: 51.0803 ps (at least 37.5) at ss_1v71_85c<br>row interval_max, met on the schematic: 74.2319 ps (at most 87.5) at ss_1v71_85c<br>row search_code, met on the schematic: 20 code (at least 2, at most 29) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | search_code=25; trim_vctrl_v=0.8436; crossing_lag_ps=1.43; ring_period_ns=3.9594; interval_min_ps=51.36; interval_max_ps=73.383<br>row interval_min, met on the schematic: 51.3604 ps (at least 37.5) at ss_1v71_85c_rchigh<br>row interval_max, met on the schematic: 73.3835 ps (at most 87.5) at ss_1v71_85c_rchigh<br>row search_code, met on the schematic: 25 code (at least 2, at most 29) at ss_1v71_85c_rchigh |

## lock

| corner | exit | figures and rows |
|---|---|---|
| ss_1v71_85c_rchigh | 1 | divider_freq_mhz=250; ck_ref_delay_ns=2.0146; lock_time_ns=281.92; search_code=25; lock_vctrl_v=0.84278; lock_losses=0; phase_error_ps=1.5971; ring_freq_mhz=252.51; hits=16; bubbles=0; code_error_lsb=0.58243<br>row lock_time, met on the schematic: 281.918 ns (at most 600) at ss_1v71_85c_rchigh<br>row phase_error, met on the schematic: 1.59713 ps (at least -15, at most 15) at ss_1v71_85c_rchigh<br>row ring_frequency, met on the schematic: 252.515 MHz (at least 242.5, at most 257.5) at ss_1v71_85c_rchigh<br>row conversion, met on the schematic: 0.582434 LSB (at most 1) at ss_1v71_85c_rchigh<br>row model_agreement, not measured: 1 of 1 runs gave no value: at ss_1v71_85c_rchigh, no line 'model_error_pct = number' was printed (only: divider_freq_mhz, ck_ref_delay_ns, lock_time_ns, search_code, lock_vctrl_v, lock_losses, phase_error_ps, ring_freq_mhz and 3 more); see build/crossings/sim/lock.ss_1v71_85c_rchigh/spec/lock/ss_1v71_85c_rchigh/command.log<br>row divider_frequency, met on the schematic: 249.998 MHz (at least 249.9, at most 250.1) at ss_1v71_85c_rchigh<br>row reference_delay, met on the schematic: 2.01463 ns (at least 1.95, at most 2.05) at ss_1v71_85c_rchigh<br>row lock_bubbles, met on the schematic: 0 bits (at most 0) at ss_1v71_85c_rchigh |

## pump

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | current_up=9.4858e-05; current_dn=9.4842e-05; pump_up_ua=94.858; pump_dn_ua=94.842; pump_mismatch_pct=1.3176; charge_low=3.5447e-16; charge_mid=3.3559e-16; charge_top=3.4875e-16; charge_park=-6.4778e-21; supply_off=-2.9186e-07; pump_charge_fc=-0.33559; pump_charge_low_fc=-0.35447; pump_charge_top_fc=-0.34876; pump_hold_charge_fc=6.4778e-06; pump_pd_na=291.86; pump_offset_ps=3.7372<br>row pump_mismatch, met on the schematic: 1.317567 % (at most 3) at ff_1v71_85c |
| ff_1v89_0c | 0 | current_up=9.7437e-05; current_dn=9.7668e-05; pump_up_ua=97.437; pump_dn_ua=97.668; pump_mismatch_pct=1.2574; charge_low=4.2583e-16; charge_mid=5.5141e-16; charge_top=4.9644e-16; charge_park=5.96e-22; supply_off=-7.0799e-09; pump_charge_fc=-0.55141; pump_charge_low_fc=-0.42583; pump_charge_top_fc=-0.49644; pump_hold_charge_fc=-5.96e-07; pump_pd_na=7.0799; pump_offset_ps=5.6525<br>row pump_mismatch, met on the schematic: 1.257385 % (at most 3) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | current_up=9.7703e-05; current_dn=9.8033e-05; pump_up_ua=97.703; pump_dn_ua=98.033; pump_mismatch_pct=1.261; charge_low=4.1821e-16; charge_mid=4.8109e-16; charge_top=3.7559e-16; charge_park=-9.4401e-21; supply_off=-4.2469e-07; pump_charge_fc=-0.48109; pump_charge_low_fc=-0.41821; pump_charge_top_fc=-0.37559; pump_hold_charge_fc=9.4401e-06; pump_pd_na=424.69; pump_offset_ps=4.9157<br>row pump_mismatch, met on the schematic: 1.261002 % (at most 3) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | current_up=9.4115e-05; current_dn=9.4058e-05; pump_up_ua=94.115; pump_dn_ua=94.058; pump_mismatch_pct=0.8511; charge_low=-1.1833e-16; charge_mid=-1.4199e-16; charge_top=-5.207e-17; charge_park=7.8686e-22; supply_off=-5.2509e-11; pump_charge_fc=0.14199; pump_charge_low_fc=0.11833; pump_charge_top_fc=0.05207; pump_hold_charge_fc=-7.8686e-07; pump_pd_na=0.052509; pump_offset_ps=1.5091<br>row pump_mismatch, met on the schematic: 0.8511002 % (at most 3) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | current_up=9.4115e-05; current_dn=9.4058e-05; pump_up_ua=94.115; pump_dn_ua=94.058; pump_mismatch_pct=0.8511; charge_low=-1.1511e-16; charge_mid=-1.3865e-16; charge_top=-4.9744e-17; charge_park=7.8066e-22; supply_off=-5.251e-11; pump_charge_fc=0.13865; pump_charge_low_fc=0.11511; pump_charge_top_fc=0.049744; pump_hold_charge_fc=-7.8066e-07; pump_pd_na=0.05251; pump_offset_ps=1.4736<br>row pump_mismatch, met on the schematic: 0.8511002 % (at most 3) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | current_up=9.4649e-05; current_dn=9.4554e-05; pump_up_ua=94.649; pump_dn_ua=94.554; pump_mismatch_pct=1.2897; charge_low=-3.2799e-16; charge_mid=-3.7734e-16; charge_top=-4.0684e-16; charge_park=-3.7109e-21; supply_off=-3.998e-09; pump_charge_fc=0.37734; pump_charge_low_fc=0.32799; pump_charge_top_fc=0.40684; pump_hold_charge_fc=3.7109e-06; pump_pd_na=3.998; pump_offset_ps=4.3006<br>row pump_mismatch, met on the schematic: 1.289659 % (at most 3) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | current_up=9.4649e-05; current_dn=9.4554e-05; pump_up_ua=94.649; pump_dn_ua=94.554; pump_mismatch_pct=1.2897; charge_low=-3.2617e-16; charge_mid=-3.7464e-16; charge_top=-4.0306e-16; charge_park=-3.7149e-21; supply_off=-3.9981e-09; pump_charge_fc=0.37464; pump_charge_low_fc=0.32617; pump_charge_top_fc=0.40306; pump_hold_charge_fc=3.7149e-06; pump_pd_na=3.9981; pump_offset_ps=4.2606<br>row pump_mismatch, met on the schematic: 1.289659 % (at most 3) at ss_1v71_85c_rchigh |

## stability

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | replica_ugf=5.7303e+07; replica_phase_ugf=-95.114; replica_pm_deg=84.886; replica_ugf_mhz=57.303; ugf_ql=9.9126e+07; phase_ugf_ql=-104.35; dc_gain_ql=20.275; pm_ql=75.649; ugf_qm=1.441e+08; phase_ugf_qm=-112.72; dc_gain_qm=43.961; pm_qm=67.28; ugf_qt=1.3305e+08; phase_ugf_qt=-111.37; dc_gain_qt=33.891; pm_qt=68.634; ugf_bl=1.0362e+08; phase_ugf_bl=-112.74; dc_gain_bl=66.556; pm_bl=67.259; ugf_bm=1.5313e+08; phase_ugf_bm=-116.82; dc_gain_bm=71.102; pm_bm=63.179; ugf_bt=1.4683e+08; phase_ugf_bt=-116.86; dc_gain_bt=66.476; pm_bt=63.143; pump_pm_deg=63.143; pump_ugf_mhz=146.83 and 4 more<br>row replica_stability, met on the schematic: 84.88637 deg (at least 45) at ff_1v71_85c<br>row pump_stability, met on the schematic: 63.1432 deg (at least 45) at ff_1v71_85c<br>row unit_stability, met on the schematic: 60.842 deg (at least 45) at ff_1v71_85c |
| ff_1v89_0c | 0 | replica_ugf=7.5305e+07; replica_phase_ugf=-96.193; replica_pm_deg=83.807; replica_ugf_mhz=75.305; ugf_ql=1.079e+08; phase_ugf_ql=-104.94; dc_gain_ql=22.736; pm_ql=75.055; ugf_qm=1.815e+08; phase_ugf_qm=-115.53; dc_gain_qm=50.339; pm_qm=64.469; ugf_qt=1.5316e+08; phase_ugf_qt=-113.76; dc_gain_qt=47.218; pm_qt=66.24; ugf_bl=1.1488e+08; phase_ugf_bl=-113.4; dc_gain_bl=75.692; pm_bl=66.596; ugf_bm=1.8792e+08; phase_ugf_bm=-119.13; dc_gain_bm=82.563; pm_bm=60.87; ugf_bt=1.638e+08; phase_ugf_bt=-118.01; dc_gain_bt=77.045; pm_bt=61.99; pump_pm_deg=60.87; pump_ugf_mhz=187.92 and 4 more<br>row replica_stability, met on the schematic: 83.80678 deg (at least 45) at ff_1v89_0c<br>row pump_stability, met on the schematic: 60.8699 deg (at least 45) at ff_1v89_0c<br>row unit_stability, met on the schematic: 56.6253 deg (at least 45) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | replica_ugf=4.7667e+07; replica_phase_ugf=-94.234; replica_pm_deg=85.766; replica_ugf_mhz=47.667; ugf_ql=9.4216e+07; phase_ugf_ql=-103.26; dc_gain_ql=20.037; pm_ql=76.737; ugf_qm=1.3656e+08; phase_ugf_qm=-110.91; dc_gain_qm=40.391; pm_qm=69.089; ugf_qt=1.3215e+08; phase_ugf_qt=-110.98; dc_gain_qt=40.861; pm_qt=69.021; ugf_bl=9.8864e+07; phase_ugf_bl=-111.76; dc_gain_bl=69.202; pm_bl=68.236; ugf_bm=1.4663e+08; phase_ugf_bm=-115.75; dc_gain_bm=75.557; pm_bm=64.25; ugf_bt=1.4686e+08; phase_ugf_bt=-115.8; dc_gain_bt=69.838; pm_bt=64.203; pump_pm_deg=64.203; pump_ugf_mhz=146.86 and 4 more<br>row replica_stability, met on the schematic: 85.76623 deg (at least 45) at ff_1v89_85c_rchigh<br>row pump_stability, met on the schematic: 64.2032 deg (at least 45) at ff_1v89_85c_rchigh<br>row unit_stability, met on the schematic: 60.0718 deg (at least 45) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | replica_ugf=1.189e+08; replica_phase_ugf=-78.14; replica_pm_deg=101.86; replica_ugf_mhz=118.9; ugf_ql=1.1044e+08; phase_ugf_ql=-109.3; dc_gain_ql=26.487; pm_ql=70.696; ugf_qm=1.4207e+08; phase_ugf_qm=-114.06; dc_gain_qm=57.92; pm_qm=65.945; ugf_qt=1.0902e+08; phase_ugf_qt=-99.983; dc_gain_qt=35.744; pm_qt=80.017; ugf_bl=1.1579e+08; phase_ugf_bl=-116.92; dc_gain_bl=82.823; pm_bl=63.08; ugf_bm=1.3664e+08; phase_ugf_bm=-116.54; dc_gain_bm=85.96; pm_bm=63.462; ugf_bt=1.1925e+08; phase_ugf_bt=-104.19; dc_gain_bt=82.53; pm_bt=75.814; pump_pm_deg=63.08; pump_ugf_mhz=115.79 and 4 more<br>row replica_stability, met on the schematic: 101.8596 deg (at least 45) at ss_1v71_0c_rclow<br>row pump_stability, met on the schematic: 63.0796 deg (at least 45) at ss_1v71_0c_rclow<br>row unit_stability, met on the schematic: 62.6003 deg (at least 45) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | replica_ugf=1.4292e+08; replica_phase_ugf=-98.348; replica_pm_deg=81.652; replica_ugf_mhz=142.92; ugf_ql=1.0114e+08; phase_ugf_ql=-107.75; dc_gain_ql=26.487; pm_ql=72.246; ugf_qm=1.3158e+08; phase_ugf_qm=-112.74; dc_gain_qm=57.92; pm_qm=67.256; ugf_qt=9.9628e+07; phase_ugf_qt=-99.306; dc_gain_qt=35.744; pm_qt=80.694; ugf_bl=1.0584e+08; phase_ugf_bl=-115.09; dc_gain_bl=82.823; pm_bl=64.91; ugf_bm=1.2591e+08; phase_ugf_bm=-115.26; dc_gain_bm=85.959; pm_bm=64.74; ugf_bt=1.0848e+08; phase_ugf_bt=-103.29; dc_gain_bt=82.53; pm_bt=76.707; pump_pm_deg=64.74; pump_ugf_mhz=125.91 and 4 more<br>row replica_stability, met on the schematic: 81.65249 deg (at least 45) at ss_1v71_0c_typ<br>row pump_stability, met on the schematic: 64.7404 deg (at least 45) at ss_1v71_0c_typ<br>row unit_stability, met on the schematic: 62.2629 deg (at least 45) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | replica_ugf=8.4565e+07; replica_phase_ugf=-98.031; replica_pm_deg=81.969; replica_ugf_mhz=84.565; ugf_ql=9.5718e+07; phase_ugf_ql=-105.71; dc_gain_ql=18.831; pm_ql=74.291; ugf_qm=1.4188e+08; phase_ugf_qm=-115.63; dc_gain_qm=49.2; pm_qm=64.367; ugf_qt=1.0612e+08; phase_ugf_qt=-108.79; dc_gain_qt=29.524; pm_qt=71.214; ugf_bl=1e+08; phase_ugf_bl=-114.42; dc_gain_bl=73.794; pm_bl=65.583; ugf_bm=1.4197e+08; phase_ugf_bm=-118.48; dc_gain_bm=79.093; pm_bm=61.517; ugf_bt=1.1438e+08; phase_ugf_bt=-114.34; dc_gain_bt=73.439; pm_bt=65.665; pump_pm_deg=61.517; pump_ugf_mhz=141.97 and 4 more<br>row replica_stability, met on the schematic: 81.96921 deg (at least 45) at ss_1v71_85c<br>row pump_stability, met on the schematic: 61.5172 deg (at least 45) at ss_1v71_85c<br>row unit_stability, met on the schematic: 64.8173 deg (at least 45) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | replica_ugf=7.9963e+07; replica_phase_ugf=-98.512; replica_pm_deg=81.488; replica_ugf_mhz=79.963; ugf_ql=8.7891e+07; phase_ugf_ql=-104.36; dc_gain_ql=18.831; pm_ql=75.64; ugf_qm=1.3134e+08; phase_ugf_qm=-114.03; dc_gain_qm=49.2; pm_qm=65.969; ugf_qt=9.831e+07; phase_ugf_qt=-107.63; dc_gain_qt=29.524; pm_qt=72.37; ugf_bl=9.1886e+07; phase_ugf_bl=-112.85; dc_gain_bl=73.794; pm_bl=67.148; ugf_bm=1.3109e+08; phase_ugf_bm=-116.84; dc_gain_bm=79.093; pm_bm=63.157; ugf_bt=1.057e+08; phase_ugf_bt=-113.08; dc_gain_bt=73.439; pm_bt=66.925; pump_pm_deg=63.157; pump_ugf_mhz=131.09 and 4 more<br>row replica_stability, met on the schematic: 81.48843 deg (at least 45) at ss_1v71_85c_rchigh<br>row pump_stability, met on the schematic: 63.1574 deg (at least 45) at ss_1v71_85c_rchigh<br>row unit_stability, met on the schematic: 65.1844 deg (at least 45) at ss_1v71_85c_rchigh |

## startup

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | settle_ns=49.909; dac_step_settle_ns=4.7246<br>row startup, met on the schematic: 49.9092 ns (at most 150) at ff_1v71_85c<br>row dac_step, met on the schematic: 4.72464 ns (at most 12) at ff_1v71_85c<br>row startup_wait, met on the schematic: 49.9092 ns (at most 70) at ff_1v71_85c |
| ff_1v89_0c | 0 | settle_ns=42.395; dac_step_settle_ns=0.46031<br>row startup, met on the schematic: 42.3955 ns (at most 150) at ff_1v89_0c<br>row dac_step, met on the schematic: 0.460313 ns (at most 12) at ff_1v89_0c<br>row startup_wait, met on the schematic: 42.3955 ns (at most 70) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | settle_ns=54.849; dac_step_settle_ns=3.6101<br>row startup, met on the schematic: 54.8486 ns (at most 150) at ff_1v89_85c_rchigh<br>row dac_step, met on the schematic: 3.6101 ns (at most 12) at ff_1v89_85c_rchigh<br>row startup_wait, met on the schematic: 54.8486 ns (at most 70) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | settle_ns=59.837; dac_step_settle_ns=2.2718<br>row startup, met on the schematic: 59.8368 ns (at most 150) at ss_1v71_0c_rclow<br>row dac_step, met on the schematic: 2.2718 ns (at most 12) at ss_1v71_0c_rclow<br>row startup_wait, met on the schematic: 59.8368 ns (at most 70) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | settle_ns=58.552; dac_step_settle_ns=2.7717<br>row startup, met on the schematic: 58.5516 ns (at most 150) at ss_1v71_0c_typ<br>row dac_step, met on the schematic: 2.77165 ns (at most 12) at ss_1v71_0c_typ<br>row startup_wait, met on the schematic: 58.5516 ns (at most 70) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | settle_ns=53.533; dac_step_settle_ns=0.090406<br>row startup, met on the schematic: 53.5329 ns (at most 150) at ss_1v71_85c<br>row dac_step, met on the schematic: 0.0904057 ns (at most 12) at ss_1v71_85c<br>row startup_wait, met on the schematic: 53.5329 ns (at most 70) at ss_1v71_85c |
| ss_1v71_85c_rchigh | 0 | settle_ns=56.531; dac_step_settle_ns=0.09758<br>row startup, met on the schematic: 56.5314 ns (at most 150) at ss_1v71_85c_rchigh<br>row dac_step, met on the schematic: 0.0975799 ns (at most 12) at ss_1v71_85c_rchigh<br>row startup_wait, met on the schematic: 56.5314 ns (at most 70) at ss_1v71_85c_rchigh |
