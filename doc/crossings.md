# Crossings

Each block's shortest bench and the searching linearity bench were run once by `make crossings` at the
crossings of process, supply, temperature and passives that the specification's ranges allow, outside the
sign-off corners (crossings/rimtimer_crossings.toml). The block benches simulate schematics, and the
linearity bench simulates the drawn core as extracted. This file is written by scripts/crossings_report.tcl
from the output of that run, and every figure and row verdict it printed is kept, failures too. An exit of 1
marks a run in which a row missed or a figure was not measured.

## bias

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | tail_code0_ua=165.88; tail_code31_ua=274.79; tail_lsb_ua=3.5132; fine_steps_up=5.0259; fine_steps_down=3.9553; bias_power_mw=0.61837; bias_powerdown_ua=0.032059; lp_rise0=1.7731e-08; tap_rise0=2.1154e-08; lp_fall0=2.1727e-08; tap_fall0=2.5169e-08; line_delay_code0_ns=3.4325; lp_rise31=1.7448e-08; tap_rise31=1.9344e-08; lp_fall31=2.1449e-08; tap_fall31=2.3348e-08; line_delay_code31_ns=1.8973<br>row fine_range_up, met on the schematic: 5.025865 steps (at least 2.5) at ff_1v71_85c<br>row fine_range_down, met on the schematic: 3.955339 steps (at least 2.5) at ff_1v71_85c<br>row line_delay_code0, met on the schematic: 3.432485 ns (at least 0.5, at most 3.7) at ff_1v71_85c<br>row line_delay_code31, met on the schematic: 1.89726 ns (at least 0.5, at most 3.7) at ff_1v71_85c<br>row bias_power, met on the schematic: 0.618366 mW (at most 1) at ff_1v71_85c |
| ff_1v89_0c | 0 | tail_code0_ua=201.33; tail_code31_ua=332.93; tail_lsb_ua=4.2449; fine_steps_up=5.3183; fine_steps_down=5.1096; bias_power_mw=0.76961; bias_powerdown_ua=0.0014459; lp_rise0=1.7688e-08; tap_rise0=2.071e-08; lp_fall0=2.1686e-08; tap_fall0=2.4725e-08; line_delay_code0_ns=3.0301; lp_rise31=1.7412e-08; tap_rise31=1.9024e-08; lp_fall31=2.1412e-08; tap_fall31=2.3027e-08; line_delay_code31_ns=1.6136<br>row fine_range_up, met on the schematic: 5.318338 steps (at least 2.5) at ff_1v89_0c<br>row fine_range_down, met on the schematic: 5.109618 steps (at least 2.5) at ff_1v89_0c<br>row line_delay_code0, met on the schematic: 3.03014 ns (at least 0.5, at most 3.7) at ff_1v89_0c<br>row line_delay_code31, met on the schematic: 1.61357 ns (at least 0.5, at most 3.7) at ff_1v89_0c<br>row bias_power, met on the schematic: 0.769611 mW (at most 1) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | tail_code0_ua=170.05; tail_code31_ua=279.52; tail_lsb_ua=3.5313; fine_steps_up=5.3774; fine_steps_down=5.3887; bias_power_mw=0.68572; bias_powerdown_ua=0.045041; lp_rise0=1.7581e-08; tap_rise0=1.9901e-08; lp_fall0=2.1583e-08; tap_fall0=2.3915e-08; line_delay_code0_ns=2.326; lp_rise31=1.7523e-08; tap_rise31=1.9559e-08; lp_fall31=2.1522e-08; tap_fall31=2.3568e-08; line_delay_code31_ns=2.0413<br>row fine_range_up, met on the schematic: 5.377404 steps (at least 2.5) at ff_1v89_85c_rchigh<br>row fine_range_down, met on the schematic: 5.388731 steps (at least 2.5) at ff_1v89_85c_rchigh<br>row line_delay_code0, met on the schematic: 2.32602 ns (at least 0.5, at most 3.7) at ff_1v89_85c_rchigh<br>row line_delay_code31, met on the schematic: 2.041315 ns (at least 0.5, at most 3.7) at ff_1v89_85c_rchigh<br>row bias_power, met on the schematic: 0.685721 mW (at most 1) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | tail_code0_ua=210.57; tail_code31_ua=349.59; tail_lsb_ua=4.4845; fine_steps_up=4.695; fine_steps_down=3.0084; bias_power_mw=0.71523; bias_powerdown_ua=0.00049906; lp_rise0=1.7559e-08; tap_rise0=2.0341e-08; lp_fall0=2.1563e-08; tap_fall0=2.4341e-08; line_delay_code0_ns=2.7804; lp_rise31=1.7335e-08; tap_rise31=1.8896e-08; lp_fall31=2.1337e-08; tap_fall31=2.2897e-08; line_delay_code31_ns=1.5607<br>row fine_range_up, met on the schematic: 4.695044 steps (at least 2.5) at ss_1v71_0c_rclow<br>row fine_range_down, met on the schematic: 3.008351 steps (at least 2.5) at ss_1v71_0c_rclow<br>row line_delay_code0, met on the schematic: 2.780375 ns (at least 0.5, at most 3.7) at ss_1v71_0c_rclow<br>row line_delay_code31, met on the schematic: 1.56067 ns (at least 0.5, at most 3.7) at ss_1v71_0c_rclow<br>row bias_power, met on the schematic: 0.715233 mW (at most 1) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | tail_code0_ua=185.2; tail_code31_ua=308.02; tail_lsb_ua=3.9619; fine_steps_up=4.9034; fine_steps_down=3.2353; bias_power_mw=0.62699; bias_powerdown_ua=0.00049906; lp_rise0=1.7694e-08; tap_rise0=2.0915e-08; lp_fall0=2.17e-08; tap_fall0=2.4923e-08; line_delay_code0_ns=3.2218; lp_rise31=1.7406e-08; tap_rise31=1.917e-08; lp_fall31=2.141e-08; tap_fall31=2.3172e-08; line_delay_code31_ns=1.7634<br>row fine_range_up, met on the schematic: 4.903411 steps (at least 2.5) at ss_1v71_0c_typ<br>row fine_range_down, met on the schematic: 3.235287 steps (at least 2.5) at ss_1v71_0c_typ<br>row line_delay_code0, met on the schematic: 3.22184 ns (at least 0.5, at most 3.7) at ss_1v71_0c_typ<br>row line_delay_code31, met on the schematic: 1.763385 ns (at least 0.5, at most 3.7) at ss_1v71_0c_typ<br>row bias_power, met on the schematic: 0.626989 mW (at most 1) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | tail_code0_ua=176.41; tail_code31_ua=290.17; tail_lsb_ua=3.6697; fine_steps_up=5.0445; fine_steps_down=3.5019; bias_power_mw=0.63857; bias_powerdown_ua=0.0016934; lp_rise0=1.7749e-08; tap_rise0=2.1429e-08; lp_fall0=2.1751e-08; tap_fall0=2.5433e-08; line_delay_code0_ns=3.6806; lp_rise31=1.7447e-08; tap_rise31=1.9467e-08; lp_fall31=2.1449e-08; tap_fall31=2.3467e-08; line_delay_code31_ns=2.0195<br>row fine_range_up, met on the schematic: 5.044496 steps (at least 2.5) at ss_1v71_85c<br>row fine_range_down, met on the schematic: 3.501881 steps (at least 2.5) at ss_1v71_85c<br>row line_delay_code0, met on the schematic: 3.68065 ns (at least 0.5, at most 3.7) at ss_1v71_85c<br>row line_delay_code31, met on the schematic: 2.019535 ns (at least 0.5, at most 3.7) at ss_1v71_85c<br>row bias_power, met on the schematic: 0.638568 mW (at most 1) at ss_1v71_85c |

## converter

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 1 | ring_ref_in=6.1272e-09; ring_ref_out=6.3907e-09; ring_tap_in=6.1272e-09; ring_tap_out=6.3907e-09; ring_edge=2.4944e-10; ring_edge_ps=249.44; sharp_ref_in=6.0544e-09; sharp_ref_out=6.3161e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.3161e-09; sharp_edge=8.0235e-11; sharp_edge_ps=80.235; converter_delay_ps=263.45; converter_skew_ps=1.774; trip=1.2821; converter_threshold_mv=-0.448<br>row converter_skew, missed on the schematic: 1.774 ps (at least -1.5, at most 1.5) at ff_1v71_85c |
| ff_1v89_0c | 0 | ring_ref_in=6.1269e-09; ring_ref_out=6.3575e-09; ring_tap_in=6.1269e-09; ring_tap_out=6.3575e-09; ring_edge=2.4779e-10; ring_edge_ps=247.79; sharp_ref_in=6.0544e-09; sharp_ref_out=6.2854e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.2854e-09; sharp_edge=8.0211e-11; sharp_edge_ps=80.212; converter_delay_ps=230.64; converter_skew_ps=-0.306; trip=1.4171; converter_threshold_mv=-0.351<br>row converter_skew, met on the schematic: -0.306 ps (at least -1.5, at most 1.5) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | ring_ref_in=6.1271e-09; ring_ref_out=6.3819e-09; ring_tap_in=6.1271e-09; ring_tap_out=6.3819e-09; ring_edge=2.4943e-10; ring_edge_ps=249.43; sharp_ref_in=6.0544e-09; sharp_ref_out=6.308e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.308e-09; sharp_edge=8.0232e-11; sharp_edge_ps=80.233; converter_delay_ps=254.82; converter_skew_ps=1.204; trip=1.4169; converter_threshold_mv=-0.553<br>row converter_skew, met on the schematic: 1.204 ps (at least -1.5, at most 1.5) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | ring_ref_in=6.1269e-09; ring_ref_out=6.432e-09; ring_tap_in=6.1269e-09; ring_tap_out=6.432e-09; ring_edge=2.4711e-10; ring_edge_ps=247.11; sharp_ref_in=6.0544e-09; sharp_ref_out=6.36e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.36e-09; sharp_edge=8.0236e-11; sharp_edge_ps=80.236; converter_delay_ps=305.12; converter_skew_ps=-0.464; trip=1.283; converter_threshold_mv=0.544<br>row converter_skew, met on the schematic: -0.464 ps (at least -1.5, at most 1.5) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | ring_ref_in=6.127e-09; ring_ref_out=6.442e-09; ring_tap_in=6.127e-09; ring_tap_out=6.442e-09; ring_edge=2.4804e-10; ring_edge_ps=248.04; sharp_ref_in=6.0544e-09; sharp_ref_out=6.3696e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.3696e-09; sharp_edge=8.0245e-11; sharp_edge_ps=80.245; converter_delay_ps=315.02; converter_skew_ps=-0.143; trip=1.2828; converter_threshold_mv=0.25<br>row converter_skew, met on the schematic: -0.143 ps (at least -1.5, at most 1.5) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | ring_ref_in=6.1271e-09; ring_ref_out=6.435e-09; ring_tap_in=6.1271e-09; ring_tap_out=6.435e-09; ring_edge=2.4869e-10; ring_edge_ps=248.69; sharp_ref_in=6.0544e-09; sharp_ref_out=6.3616e-09; sharp_tap_in=6.0544e-09; sharp_tap_out=6.3616e-09; sharp_edge=8.0258e-11; sharp_edge_ps=80.258; converter_delay_ps=307.94; converter_skew_ps=0.781; trip=1.2826; converter_threshold_mv=0.05<br>row converter_skew, met on the schematic: 0.781 ps (at least -1.5, at most 1.5) at ss_1v71_85c |

## linearity

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | search_code=29; trim_vctrl_v=0.85868; ring_period_ns=4.0341; interval_min_ps=52.854; interval_max_ps=73.132<br>row interval_min, met on the schematic: 52.8543 ps (at least 37.5) at ff_1v71_85c<br>row interval_max, met on the schematic: 73.1316 ps (at most 87.5) at ff_1v71_85c<br>row search_code, met on the schematic: 29 code (at least 2, at most 29) at ff_1v71_85c |
| ff_1v89_0c | 0 | search_code=21; trim_vctrl_v=0.91097; ring_period_ns=4.0095; interval_min_ps=52.466; interval_max_ps=74.934<br>row interval_min, met on the schematic: 52.4659 ps (at least 37.5) at ff_1v89_0c<br>row interval_max, met on the schematic: 74.9345 ps (at most 87.5) at ff_1v89_0c<br>row search_code, met on the schematic: 21 code (at least 2, at most 29) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 1 | search_code=31; trim_vctrl_v=1.0419; ring_period_ns=4.0434; interval_min_ps=51.302; interval_max_ps=75.395<br>row interval_min, met on the schematic: 51.3023 ps (at least 37.5) at ff_1v89_85c_rchigh<br>row interval_max, met on the schematic: 75.3955 ps (at most 87.5) at ff_1v89_85c_rchigh<br>row search_code, missed on the schematic: 31 code (at least 2, at most 29) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | search_code=13; trim_vctrl_v=0.8122; ring_period_ns=4.0721; interval_min_ps=50.31; interval_max_ps=80.248<br>row interval_min, met on the schematic: 50.3104 ps (at least 37.5) at ss_1v71_0c_rclow<br>row interval_max, met on the schematic: 80.2483 ps (at most 87.5) at ss_1v71_0c_rclow<br>row search_code, met on the schematic: 13 code (at least 2, at most 29) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | search_code=19; trim_vctrl_v=0.82028; ring_period_ns=4.0978; interval_min_ps=50.835; interval_max_ps=80.553<br>row interval_min, met on the schematic: 50.8353 ps (at least 37.5) at ss_1v71_0c_typ<br>row interval_max, met on the schematic: 80.5527 ps (at most 87.5) at ss_1v71_0c_typ<br>row search_code, met on the schematic: 19 code (at least 2, at most 29) at ss_1v71_0c_typ |
| ss_1v71_85c | 1 | search_code=31; trim_vctrl_v=0.94748; ring_period_ns=4.052; interval_min_ps=52.042; interval_max_ps=75.919<br>row interval_min, met on the schematic: 52.0419 ps (at least 37.5) at ss_1v71_85c<br>row interval_max, met on the schematic: 75.9191 ps (at most 87.5) at ss_1v71_85c<br>row search_code, missed on the schematic: 31 code (at least 2, at most 29) at ss_1v71_85c |

## pfd

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | lead_1=8.1647e-08; lead_2=7.1693e-08; lead_3=7.146e-08; lead_4=1.71; lead_5=1.71; lead_6=1.71; lead_7=1.71; lead_8=1.71; near_1=7.198e-08; near_2=7.1688e-08; near_3=1.71; near_4=1.71; near_5=1.71; near_6=1.0741e-07; near_7=7.596e-08; near_8=7.082e-08; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=1; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 124.21 ps (at most 200) at ff_1v71_85c<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ff_1v71_85c<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ff_1v71_85c |
| ff_1v89_0c | 0 | lead_1=2.113e-08; lead_2=2.5118e-09; lead_3=3.2017e-09; lead_4=1.89; lead_5=1.89; lead_6=1.89; lead_7=1.89; lead_8=1.89; near_1=6.6634e-09; near_2=2.4919e-09; near_3=1.89; near_4=1.89; near_5=1.89; near_6=2.0039e-08; near_7=9.6407e-09; near_8=6.0928e-09; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=1; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 102.07 ps (at most 200) at ff_1v89_0c<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ff_1v89_0c<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | lead_1=9.7011e-08; lead_2=8.6562e-08; lead_3=8.7663e-08; lead_4=1.89; lead_5=1.89; lead_6=1.89; lead_7=1.89; lead_8=1.89; near_1=8.781e-08; near_2=8.6552e-08; near_3=1.89; near_4=1.89; near_5=1.89; near_6=1.1218e-07; near_7=8.8755e-08; near_8=8.6864e-08; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=1; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 107.59 ps (at most 200) at ff_1v89_85c_rchigh<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ff_1v89_85c_rchigh<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | lead_1=8.993e-10; lead_2=1.6828e-09; lead_3=8.8703e-09; lead_4=4.3096e-09; lead_5=1.71; lead_6=1.71; lead_7=1.71; lead_8=1.71; near_1=4.5444e-09; near_2=1.7646e-09; near_3=1.71; near_4=1.71; near_5=1.71; near_6=1.8454e-07; near_7=1.1524e-08; near_8=8.3275e-09; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=0; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 158.63 ps (at most 200) at ss_1v71_0c_rclow<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ss_1v71_0c_rclow<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | lead_1=1.6987e-09; lead_2=4.9763e-09; lead_3=4.2913e-09; lead_4=1.1041e-08; lead_5=1.71; lead_6=1.71; lead_7=1.71; lead_8=1.71; near_1=4.2902e-09; near_2=4.9917e-09; near_3=1.71; near_4=1.71; near_5=1.71; near_6=2.0136e-07; near_7=1.6389e-08; near_8=1.0259e-08; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=0; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 158.64 ps (at most 200) at ss_1v71_0c_typ<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ss_1v71_0c_typ<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | lead_1=1.4807e-08; lead_2=9.1921e-09; lead_3=1.1097e-08; lead_4=1.71; lead_5=1.71; lead_6=1.71; lead_7=1.71; lead_8=1.71; near_1=6.1181e-09; near_2=9.1794e-09; near_3=1.71; near_4=1.71; near_5=1.71; near_6=4.5893e-07; near_7=2.7329e-08; near_8=2.1323e-08; lead_behind1500=0; lead_behind100=0; lead_behind20=0; lead_aligned=1; lead_ahead20=1; lead_ahead100=1; lead_ahead1500=1; lead_ahead1700=1; near_behind1500=0; near_behind100=0; near_behind20=1; near_aligned=1; near_ahead20=1; near_ahead100=0 and 28 more<br>row pfd_reset, met on the schematic: 166.23 ps (at most 200) at ss_1v71_85c<br>row pfd_lead, met on the schematic: 1 pass (at least 1) at ss_1v71_85c<br>row pfd_near, met on the schematic: 1 pass (at least 1) at ss_1v71_85c |

## pump

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | current_up=9.4858e-05; current_dn=9.4842e-05; pump_up_ua=94.858; pump_dn_ua=94.842; pump_mismatch_pct=1.3176; charge_low=3.5447e-16; charge_mid=3.3559e-16; charge_top=3.4875e-16; charge_park=-6.4778e-21; supply_off=-2.9186e-07; pump_charge_fc=-0.33559; pump_charge_low_fc=-0.35447; pump_charge_top_fc=-0.34875; pump_hold_charge_fc=6.4778e-06; pump_pd_na=291.86; pump_offset_ps=3.7372<br>row pump_mismatch, met on the schematic: 1.317567 % (at most 3) at ff_1v71_85c |
| ff_1v89_0c | 0 | current_up=9.7437e-05; current_dn=9.7668e-05; pump_up_ua=97.437; pump_dn_ua=97.668; pump_mismatch_pct=1.2574; charge_low=4.2583e-16; charge_mid=5.5141e-16; charge_top=4.9644e-16; charge_park=5.9605e-22; supply_off=-7.0799e-09; pump_charge_fc=-0.55141; pump_charge_low_fc=-0.42583; pump_charge_top_fc=-0.49644; pump_hold_charge_fc=-5.9605e-07; pump_pd_na=7.0799; pump_offset_ps=5.6525<br>row pump_mismatch, met on the schematic: 1.257385 % (at most 3) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | current_up=9.7703e-05; current_dn=9.8033e-05; pump_up_ua=97.703; pump_dn_ua=98.033; pump_mismatch_pct=1.261; charge_low=4.1821e-16; charge_mid=4.8109e-16; charge_top=3.7559e-16; charge_park=-9.4403e-21; supply_off=-4.2469e-07; pump_charge_fc=-0.48109; pump_charge_low_fc=-0.41821; pump_charge_top_fc=-0.37559; pump_hold_charge_fc=9.4403e-06; pump_pd_na=424.69; pump_offset_ps=4.9157<br>row pump_mismatch, met on the schematic: 1.261002 % (at most 3) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | current_up=9.4115e-05; current_dn=9.4058e-05; pump_up_ua=94.115; pump_dn_ua=94.058; pump_mismatch_pct=0.8511; charge_low=-1.1833e-16; charge_mid=-1.4199e-16; charge_top=-5.2071e-17; charge_park=7.8684e-22; supply_off=-5.2509e-11; pump_charge_fc=0.14199; pump_charge_low_fc=0.11833; pump_charge_top_fc=0.052071; pump_hold_charge_fc=-7.8685e-07; pump_pd_na=0.052509; pump_offset_ps=1.5091<br>row pump_mismatch, met on the schematic: 0.8511002 % (at most 3) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | current_up=9.4115e-05; current_dn=9.4058e-05; pump_up_ua=94.115; pump_dn_ua=94.058; pump_mismatch_pct=0.8511; charge_low=-1.1511e-16; charge_mid=-1.3865e-16; charge_top=-4.9744e-17; charge_park=7.8071e-22; supply_off=-5.251e-11; pump_charge_fc=0.13865; pump_charge_low_fc=0.11511; pump_charge_top_fc=0.049744; pump_hold_charge_fc=-7.8071e-07; pump_pd_na=0.05251; pump_offset_ps=1.4736<br>row pump_mismatch, met on the schematic: 0.8511002 % (at most 3) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | current_up=9.4649e-05; current_dn=9.4554e-05; pump_up_ua=94.649; pump_dn_ua=94.554; pump_mismatch_pct=1.2897; charge_low=-3.2799e-16; charge_mid=-3.7734e-16; charge_top=-4.0684e-16; charge_park=-3.7108e-21; supply_off=-3.998e-09; pump_charge_fc=0.37734; pump_charge_low_fc=0.32799; pump_charge_top_fc=0.40684; pump_hold_charge_fc=3.7108e-06; pump_pd_na=3.998; pump_offset_ps=4.3006<br>row pump_mismatch, met on the schematic: 1.289659 % (at most 3) at ss_1v71_85c |

## slice

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | supply_powerdown=-1.0373e-09; slice_powerdown_na=0.51863; hit1=6.1475e-09; hit2=1.1147e-08; hit3=1.6147e-08; hit4=2.1148e-08; held1=6.6325e-09; held2=1.1603e-08; held3=1.6753e-08; held4=2.1689e-08; slice_delay_p10_ps=484.94; slice_delay_m10_ps=455.24; slice_delay_p2_ps=605.84; slice_delay_m2_ps=541.17; code_p10=1.71; code_m10=1.0899e-07; code_p2=1.71; code_m2=1.0899e-07; partner_p10=7.0579e-08; partner_m10=1.71; partner_p2=1.0899e-07; partner_m2=1.71; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.5429e-16; charge_low_down=4.5299e-16; charge_high_up=-4.5409e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ff_1v71_85c<br>row hit_load, met on the schematic: 0.0563504 % (at most 1) at ff_1v71_85c |
| ff_1v89_0c | 0 | supply_powerdown=-2.0911e-10; slice_powerdown_na=0.10456; hit1=6.1349e-09; hit2=1.1135e-08; hit3=1.6135e-08; hit4=2.1135e-08; held1=6.5252e-09; held2=1.1471e-08; held3=1.6595e-08; held4=2.1538e-08; slice_delay_p10_ps=390.31; slice_delay_m10_ps=335.88; slice_delay_p2_ps=460.1; slice_delay_m2_ps=402.63; code_p10=1.89; code_m10=1.8997e-08; code_p2=1.89; code_m2=1.8997e-08; partner_p10=5.7022e-09; partner_m10=1.89; partner_p2=1.8997e-08; partner_m2=1.89; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.5692e-16; charge_low_down=4.5555e-16; charge_high_up=-4.5676e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ff_1v89_0c<br>row hit_load, met on the schematic: 0.0473292 % (at most 1) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | supply_powerdown=-1.301e-09; slice_powerdown_na=0.65048; hit1=6.1371e-09; hit2=1.1137e-08; hit3=1.6137e-08; hit4=2.1137e-08; held1=6.5522e-09; held2=1.1524e-08; held3=1.6652e-08; held4=2.1596e-08; slice_delay_p10_ps=415.04; slice_delay_m10_ps=386.59; slice_delay_p2_ps=514.79; slice_delay_m2_ps=458.8; code_p10=1.89; code_m10=1.2157e-07; code_p2=1.89; code_m2=1.2157e-07; partner_p10=8.6525e-08; partner_m10=1.89; partner_p2=1.2157e-07; partner_m2=1.89; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.6371e-16; charge_low_down=4.6145e-16; charge_high_up=-4.6335e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ff_1v89_85c_rchigh<br>row hit_load, met on the schematic: 0.0932335 % (at most 1) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | supply_powerdown=-1.416e-10; slice_powerdown_na=0.070803; hit1=6.1833e-09; hit2=1.1183e-08; hit3=1.6183e-08; hit4=2.1183e-08; held1=6.8706e-09; held2=1.1788e-08; held3=1.7054e-08; held4=2.1949e-08; slice_delay_p10_ps=687.25; slice_delay_m10_ps=604.73; slice_delay_p2_ps=870.35; slice_delay_m2_ps=765.72; code_p10=1.71; code_m10=2.8708e-08; code_p2=1.71; code_m2=2.8707e-08; partner_p10=3.6607e-09; partner_m10=1.71; partner_p2=2.8707e-08; partner_m2=1.71; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.4932e-16; charge_low_down=4.4883e-16; charge_high_up=-4.4929e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ss_1v71_0c_rclow<br>row hit_load, met on the schematic: 0.0113409 % (at most 1) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | supply_powerdown=-1.4161e-10; slice_powerdown_na=0.070803; hit1=6.1833e-09; hit2=1.1183e-08; hit3=1.6183e-08; hit4=2.1183e-08; held1=6.8297e-09; held2=1.1791e-08; held3=1.7058e-08; held4=2.1953e-08; slice_delay_p10_ps=646.37; slice_delay_m10_ps=607.9; slice_delay_p2_ps=874.33; slice_delay_m2_ps=769.71; code_p10=1.71; code_m10=2.8708e-08; code_p2=1.71; code_m2=2.8707e-08; partner_p10=3.6613e-09; partner_m10=1.71; partner_p2=2.8707e-08; partner_m2=1.71; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.599e-16; charge_low_down=4.5898e-16; charge_high_up=-4.5983e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ss_1v71_0c_typ<br>row hit_load, met on the schematic: 0.0211749 % (at most 1) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | supply_powerdown=-1.9561e-10; slice_powerdown_na=0.097805; hit1=6.1769e-09; hit2=1.1177e-08; hit3=1.6177e-08; hit4=2.1177e-08; held1=6.9234e-09; held2=1.182e-08; held3=1.7039e-08; held4=2.1946e-08; slice_delay_p10_ps=746.51; slice_delay_m10_ps=643.48; slice_delay_p2_ps=861.91; slice_delay_m2_ps=768.66; code_p10=1.71; code_m10=1.4851e-08; code_p2=1.71; code_m2=1.485e-08; partner_p10=4.9538e-09; partner_m10=1.71; partner_p2=1.485e-08; partner_m2=1.71; slice_code_p10=1; slice_code_m10=0; slice_code_p2=1; slice_code_m2=0; slice_errors=0; charge_low_up=-4.562e-16; charge_low_down=4.5536e-16; charge_high_up=-4.561e-16 and 11 more<br>row slice_decisions, met on the schematic: 0 errors (at most 0) at ss_1v71_85c<br>row hit_load, met on the schematic: 0.0277036 % (at most 1) at ss_1v71_85c |

## stability

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | replica_ugf=5.3034e+07; replica_phase_ugf=-94.916; replica_pm_deg=85.084; replica_ugf_mhz=53.034; ugf_ql=9.9126e+07; phase_ugf_ql=-104.35; dc_gain_ql=20.275; pm_ql=75.649; ugf_qm=1.441e+08; phase_ugf_qm=-112.72; dc_gain_qm=43.961; pm_qm=67.28; ugf_qt=1.3305e+08; phase_ugf_qt=-111.37; dc_gain_qt=33.891; pm_qt=68.634; ugf_bl=1.0362e+08; phase_ugf_bl=-112.74; dc_gain_bl=66.556; pm_bl=67.259; ugf_bm=1.5313e+08; phase_ugf_bm=-116.82; dc_gain_bm=71.102; pm_bm=63.179; ugf_bt=1.4683e+08; phase_ugf_bt=-116.86; dc_gain_bt=66.476; pm_bt=63.143; pump_pm_deg=63.143; pump_ugf_mhz=146.83 and 4 more<br>row replica_stability, met on the schematic: 85.08369 deg (at least 45) at ff_1v71_85c<br>row pump_stability, met on the schematic: 63.1432 deg (at least 45) at ff_1v71_85c<br>row unit_stability, met on the schematic: 66.7962 deg (at least 45) at ff_1v71_85c |
| ff_1v89_0c | 0 | replica_ugf=7.2009e+07; replica_phase_ugf=-96.339; replica_pm_deg=83.661; replica_ugf_mhz=72.009; ugf_ql=1.079e+08; phase_ugf_ql=-104.94; dc_gain_ql=22.736; pm_ql=75.055; ugf_qm=1.815e+08; phase_ugf_qm=-115.53; dc_gain_qm=50.339; pm_qm=64.469; ugf_qt=1.5316e+08; phase_ugf_qt=-113.76; dc_gain_qt=47.218; pm_qt=66.24; ugf_bl=1.1488e+08; phase_ugf_bl=-113.4; dc_gain_bl=75.692; pm_bl=66.596; ugf_bm=1.8792e+08; phase_ugf_bm=-119.13; dc_gain_bm=82.563; pm_bm=60.87; ugf_bt=1.638e+08; phase_ugf_bt=-118.01; dc_gain_bt=77.045; pm_bt=61.99; pump_pm_deg=60.87; pump_ugf_mhz=187.92 and 4 more<br>row replica_stability, met on the schematic: 83.66096 deg (at least 45) at ff_1v89_0c<br>row pump_stability, met on the schematic: 60.8699 deg (at least 45) at ff_1v89_0c<br>row unit_stability, met on the schematic: 63.3107 deg (at least 45) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | replica_ugf=4.119e+07; replica_phase_ugf=-93.58; replica_pm_deg=86.42; replica_ugf_mhz=41.19; ugf_ql=9.4216e+07; phase_ugf_ql=-103.26; dc_gain_ql=20.037; pm_ql=76.737; ugf_qm=1.3656e+08; phase_ugf_qm=-110.91; dc_gain_qm=40.391; pm_qm=69.089; ugf_qt=1.3215e+08; phase_ugf_qt=-110.98; dc_gain_qt=40.861; pm_qt=69.021; ugf_bl=9.8864e+07; phase_ugf_bl=-111.76; dc_gain_bl=69.202; pm_bl=68.236; ugf_bm=1.4663e+08; phase_ugf_bm=-115.75; dc_gain_bm=75.557; pm_bm=64.25; ugf_bt=1.4686e+08; phase_ugf_bt=-115.8; dc_gain_bt=69.838; pm_bt=64.203; pump_pm_deg=64.203; pump_ugf_mhz=146.86 and 4 more<br>row replica_stability, met on the schematic: 86.41981 deg (at least 45) at ff_1v89_85c_rchigh<br>row pump_stability, met on the schematic: 64.2032 deg (at least 45) at ff_1v89_85c_rchigh<br>row unit_stability, met on the schematic: 66.0987 deg (at least 45) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | replica_ugf=1.6268e+08; replica_phase_ugf=-106.72; replica_pm_deg=73.275; replica_ugf_mhz=162.68; ugf_ql=1.1044e+08; phase_ugf_ql=-109.3; dc_gain_ql=26.487; pm_ql=70.696; ugf_qm=1.4207e+08; phase_ugf_qm=-114.06; dc_gain_qm=57.92; pm_qm=65.945; ugf_qt=1.0902e+08; phase_ugf_qt=-99.983; dc_gain_qt=35.744; pm_qt=80.017; ugf_bl=1.1579e+08; phase_ugf_bl=-116.92; dc_gain_bl=82.823; pm_bl=63.08; ugf_bm=1.3664e+08; phase_ugf_bm=-116.54; dc_gain_bm=85.96; pm_bm=63.462; ugf_bt=1.1925e+08; phase_ugf_bt=-104.19; dc_gain_bt=82.53; pm_bt=75.814; pump_pm_deg=63.08; pump_ugf_mhz=115.79 and 4 more<br>row replica_stability, met on the schematic: 73.2751 deg (at least 45) at ss_1v71_0c_rclow<br>row pump_stability, met on the schematic: 63.0796 deg (at least 45) at ss_1v71_0c_rclow<br>row unit_stability, met on the schematic: 68.4502 deg (at least 45) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | replica_ugf=1.5905e+08; replica_phase_ugf=-108.62; replica_pm_deg=71.382; replica_ugf_mhz=159.05; ugf_ql=1.0114e+08; phase_ugf_ql=-107.75; dc_gain_ql=26.487; pm_ql=72.246; ugf_qm=1.3158e+08; phase_ugf_qm=-112.74; dc_gain_qm=57.92; pm_qm=67.256; ugf_qt=9.9628e+07; phase_ugf_qt=-99.306; dc_gain_qt=35.744; pm_qt=80.694; ugf_bl=1.0584e+08; phase_ugf_bl=-115.09; dc_gain_bl=82.823; pm_bl=64.91; ugf_bm=1.2591e+08; phase_ugf_bm=-115.26; dc_gain_bm=85.959; pm_bm=64.74; ugf_bt=1.0848e+08; phase_ugf_bt=-103.29; dc_gain_bt=82.53; pm_bt=76.707; pump_pm_deg=64.74; pump_ugf_mhz=125.91 and 4 more<br>row replica_stability, met on the schematic: 71.382 deg (at least 45) at ss_1v71_0c_typ<br>row pump_stability, met on the schematic: 64.7404 deg (at least 45) at ss_1v71_0c_typ<br>row unit_stability, met on the schematic: 68.1998 deg (at least 45) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | replica_ugf=8.5729e+07; replica_phase_ugf=-99.322; replica_pm_deg=80.678; replica_ugf_mhz=85.729; ugf_ql=9.5718e+07; phase_ugf_ql=-105.71; dc_gain_ql=18.831; pm_ql=74.291; ugf_qm=1.4188e+08; phase_ugf_qm=-115.63; dc_gain_qm=49.2; pm_qm=64.367; ugf_qt=1.0612e+08; phase_ugf_qt=-108.79; dc_gain_qt=29.524; pm_qt=71.214; ugf_bl=1e+08; phase_ugf_bl=-114.42; dc_gain_bl=73.794; pm_bl=65.583; ugf_bm=1.4197e+08; phase_ugf_bm=-118.48; dc_gain_bm=79.093; pm_bm=61.517; ugf_bt=1.1438e+08; phase_ugf_bt=-114.34; dc_gain_bt=73.439; pm_bt=65.665; pump_pm_deg=61.517; pump_ugf_mhz=141.97 and 4 more<br>row replica_stability, met on the schematic: 80.67778 deg (at least 45) at ss_1v71_85c<br>row pump_stability, met on the schematic: 61.5172 deg (at least 45) at ss_1v71_85c<br>row unit_stability, met on the schematic: 69.9464 deg (at least 45) at ss_1v71_85c |

## startup

| corner | exit | figures and rows |
|---|---|---|
| ff_1v71_85c | 0 | settle_ns=41.221; dac_step_settle_ns=3.8127<br>row startup, met on the schematic: 41.2209 ns (at most 150) at ff_1v71_85c<br>row dac_step, met on the schematic: 3.81271 ns (at most 12) at ff_1v71_85c<br>row startup_wait, met on the schematic: 41.2209 ns (at most 70) at ff_1v71_85c |
| ff_1v89_0c | 0 | settle_ns=35.19; dac_step_settle_ns=0.083246<br>row startup, met on the schematic: 35.1898 ns (at most 150) at ff_1v89_0c<br>row dac_step, met on the schematic: 0.0832458 ns (at most 12) at ff_1v89_0c<br>row startup_wait, met on the schematic: 35.1898 ns (at most 70) at ff_1v89_0c |
| ff_1v89_85c_rchigh | 0 | settle_ns=45.994; dac_step_settle_ns=3.2119<br>row startup, met on the schematic: 45.9939 ns (at most 150) at ff_1v89_85c_rchigh<br>row dac_step, met on the schematic: 3.21186 ns (at most 12) at ff_1v89_85c_rchigh<br>row startup_wait, met on the schematic: 45.9939 ns (at most 70) at ff_1v89_85c_rchigh |
| ss_1v71_0c_rclow | 0 | settle_ns=52.081; dac_step_settle_ns=1.6643<br>row startup, met on the schematic: 52.0814 ns (at most 150) at ss_1v71_0c_rclow<br>row dac_step, met on the schematic: 1.66432 ns (at most 12) at ss_1v71_0c_rclow<br>row startup_wait, met on the schematic: 52.0814 ns (at most 70) at ss_1v71_0c_rclow |
| ss_1v71_0c_typ | 0 | settle_ns=50.517; dac_step_settle_ns=2.0611<br>row startup, met on the schematic: 50.5171 ns (at most 150) at ss_1v71_0c_typ<br>row dac_step, met on the schematic: 2.06111 ns (at most 12) at ss_1v71_0c_typ<br>row startup_wait, met on the schematic: 50.5171 ns (at most 70) at ss_1v71_0c_typ |
| ss_1v71_85c | 0 | settle_ns=46.481; dac_step_settle_ns=0.085924<br>row startup, met on the schematic: 46.4813 ns (at most 150) at ss_1v71_85c<br>row dac_step, met on the schematic: 0.0859244 ns (at most 12) at ss_1v71_85c<br>row startup_wait, met on the schematic: 46.4813 ns (at most 70) at ss_1v71_85c |
