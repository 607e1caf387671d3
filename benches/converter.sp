* rt_pfd converter edge skew bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/rt_pfd.spice
.options num_threads=1
.param vdd=1.8

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd vbref 20u
xbias vbref vbref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ven en_source 0 pwl(0 0 0.5n 0 0.56n {vdd})
ren en_source en 300

* edges into both converters
* In the first run each input is driven through 2.4 kohm into 40 fF, the output resistance and
* load of a delay cell, which gives a ring-like edge of about 250 ps from 10 to 90 %. The second
* run drops the resistors to 100 ohm, a rail-driven edge of about 80 ps with the same levels.
* Both edge shapes go through the same two converters, so the skew holds no converter mismatch.
vedge_p edge_source_p 0 pulse({vdd/2} {vdd} 2n 100p 100p 1.9n 4n)
vedge_n edge_source_n 0 pulse({vdd} {vdd/2} 2n 100p 100p 1.9n 4n)
rref_p edge_source_p ref_p 2.4k
rref_n edge_source_n ref_n 2.4k
rtap_p edge_source_p tap_p 2.4k
rtap_n edge_source_n tap_n 2.4k
cref_p ref_p 0 40f
cref_n ref_n 0 40f
ctap_p tap_p 0 40f
ctap_n tap_n 0 40f
xpfd tap_p tap_n ref_p ref_n vbref en up up_b dn dn_b lead near vdd 0 rt_pfd

* estimated loads, pump switch gates and bridge inputs
cup up 0 10f
cup_b up_b 0 10f
cdn dn 0 10f
cdn_b dn_b 0 10f
clead lead 0 5f
cnear near 0 5f

* threshold copy, swept in dc
vdc_ref_p dc_ref_p 0 {0.75*vdd}
vdc_ref_n dc_ref_n 0 {0.75*vdd}
vdc_tap_p dc_tap_p 0 {vdd/2}
vdc_tap_n dc_tap_n 0 {vdd}
xdc dc_tap_p dc_tap_n dc_ref_p dc_ref_n vbref vdd dc_up dc_up_b dc_dn dc_dn_b dc_lead dc_near vdd 0 rt_pfd
cdc_up dc_up 0 10f
cdc_up_b dc_up_b 0 10f
cdc_dn dc_dn 0 10f
cdc_dn_b dc_dn_b 0 10f
cdc_lead dc_lead 0 5f
cdc_near dc_near 0 5f

.tran 5p 7n

.control
* ring-like edges, rising edge of the second cycle
run
let level = v(vdd)[0] / 2
set half = $&level
meas tran ring_ref_in when v(ref_p)=v(ref_n) rise=1 td=5n
meas tran ring_ref_out when v(xpfd.ck_ref)=$half rise=1 td=5n
meas tran ring_tap_in when v(tap_p)=v(tap_n) rise=1 td=5n
meas tran ring_tap_out when v(xpfd.ck_tap)=$half rise=1 td=5n
let low = 0.55 * v(vdd)[0]
let high = 0.95 * v(vdd)[0]
set low = $&low
set high = $&high
meas tran ring_edge trig v(ref_p) val=$low rise=1 td=5n targ v(ref_p) val=$high rise=1 td=5n
let ring_ref = (ring_ref_out - ring_ref_in) * 1e12
let ring_tap = (ring_tap_out - ring_tap_in) * 1e12
let ring_edge_ps = ring_edge * 1e12
set ring_ref = $&ring_ref
set ring_tap = $&ring_tap
echo "ring_edge_ps = $&ring_edge_ps"

* rail-driven edges
alter rref_p = 100
alter rref_n = 100
alter rtap_p = 100
alter rtap_n = 100
run
meas tran sharp_ref_in when v(ref_p)=v(ref_n) rise=1 td=5n
meas tran sharp_ref_out when v(xpfd.ck_ref)=$half rise=1 td=5n
meas tran sharp_tap_in when v(tap_p)=v(tap_n) rise=1 td=5n
meas tran sharp_tap_out when v(xpfd.ck_tap)=$half rise=1 td=5n
meas tran sharp_edge trig v(ref_p) val=$low rise=1 td=5n targ v(ref_p) val=$high rise=1 td=5n
let sharp_ref = (sharp_ref_out - sharp_ref_in) * 1e12
let sharp_tap = (sharp_tap_out - sharp_tap_in) * 1e12
let sharp_edge_ps = sharp_edge * 1e12
let converter_delay_ps = ($ring_ref + $ring_tap) / 2
let converter_skew_ps = ($ring_ref - sharp_ref + $ring_tap - sharp_tap) / 2
echo "sharp_edge_ps = $&sharp_edge_ps"
echo "converter_delay_ps = $&converter_delay_ps"
echo "converter_skew_ps = $&converter_skew_ps"

* systematic threshold of the reference converter, read to about 0.2 mV from 0.5 mV steps, since
* most points of a 0.1 mV sweep needed gmin stepping and took most of the bench's time
let common = 0.75 * v(vdd)[0]
let sweep_low = common - 0.02
let sweep_high = common + 0.02
set common = $&common
dc vdc_ref_p $&sweep_low $&sweep_high 0.5m
meas dc trip when v(xdc.ck_ref)=$half
let converter_threshold_mv = (trip - $common) * 1000
echo "converter_threshold_mv = $&converter_threshold_mv"
.endc

.end
