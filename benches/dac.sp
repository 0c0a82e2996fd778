trim dac rail span, settling, droop, power and lv node range

vsupply vdd 0 {vdd}
vhigh vddh 0 {vddh}

* code 16 asleep, wake at 4 us and boost at 5 us, ramp 0 to 31 every 3 us from 8 us, then 31 to 0, 0 to 31
* and back to 16. the pixels wake at code 16 from 113 us, then the rail sleeps and wakes at codes 31 and 0.
* codes change only while the rail is awake or at the edge where it sleeps, as the search's last step does
vcode0 drive0 0 pwl(0 0 11u 0 11.003u {vdd} 14u {vdd} 14.003u 0 17u 0 17.003u {vdd} 20u {vdd} 20.003u 0 23u 0 
+ 23.003u {vdd} 26u {vdd} 26.003u 0 29u 0 29.003u {vdd} 32u {vdd} 32.003u 0 35u 0 35.003u {vdd} 
+ 38u {vdd} 38.003u 0 41u 0 41.003u {vdd} 44u {vdd} 44.003u 0 47u 0 47.003u {vdd} 50u {vdd} 
+ 50.003u 0 53u 0 53.003u {vdd} 56u {vdd} 56.003u 0 59u 0 59.003u {vdd} 62u {vdd} 62.003u 0 65u 0 
+ 65.003u {vdd} 68u {vdd} 68.003u 0 71u 0 71.003u {vdd} 74u {vdd} 74.003u 0 77u 0 77.003u {vdd} 
+ 80u {vdd} 80.003u 0 83u 0 83.003u {vdd} 86u {vdd} 86.003u 0 89u 0 89.003u {vdd} 92u {vdd} 
+ 92.003u 0 95u 0 95.003u {vdd} 98u {vdd} 98.003u 0 101u 0 101.003u {vdd} 104u {vdd} 104.003u 0 
+ 107u 0 107.003u {vdd} 110u {vdd} 110.003u 0 117u 0 117.003u {vdd} 123u {vdd} 123.003u 0 133u 0 
+ 133.003u {vdd})
vcode1 drive1 0 pwl(0 0 14u 0 14.003u {vdd} 20u {vdd} 20.003u 0 26u 0 26.003u {vdd} 32u {vdd} 32.003u 0 38u 0 
+ 38.003u {vdd} 44u {vdd} 44.003u 0 50u 0 50.003u {vdd} 56u {vdd} 56.003u 0 62u 0 62.003u {vdd} 
+ 68u {vdd} 68.003u 0 74u 0 74.003u {vdd} 80u {vdd} 80.003u 0 86u 0 86.003u {vdd} 92u {vdd} 
+ 92.003u 0 98u 0 98.003u {vdd} 104u {vdd} 104.003u 0 107u 0 107.003u {vdd} 110u {vdd} 110.003u 0 
+ 117u 0 117.003u {vdd} 123u {vdd} 123.003u 0 133u 0 133.003u {vdd})
vcode2 drive2 0 pwl(0 0 20u 0 20.003u {vdd} 32u {vdd} 32.003u 0 44u 0 44.003u {vdd} 56u {vdd} 56.003u 0 68u 0 
+ 68.003u {vdd} 80u {vdd} 80.003u 0 92u 0 92.003u {vdd} 104u {vdd} 104.003u 0 107u 0 
+ 107.003u {vdd} 110u {vdd} 110.003u 0 117u 0 117.003u {vdd} 123u {vdd} 123.003u 0 133u 0 
+ 133.003u {vdd})
vcode3 drive3 0 pwl(0 0 32u 0 32.003u {vdd} 56u {vdd} 56.003u 0 80u 0 80.003u {vdd} 104u {vdd} 104.003u 0 107u 0 
+ 107.003u {vdd} 110u {vdd} 110.003u 0 117u 0 117.003u {vdd} 123u {vdd} 123.003u 0 133u 0 
+ 133.003u {vdd})
vcode4 drive4 0 pwl(0 {vdd} 8u {vdd} 8.003u 0 56u 0 56.003u {vdd} 104u {vdd} 104.003u 0 107u 0 107.003u {vdd} 
+ 123u {vdd} 123.003u 0 133u 0 133.003u {vdd})
vwake drive_wake 0 pwl(0 0 4u 0 4.003u {vdd} 123u {vdd} 123.003u 0 126u 0 126.003u {vdd} 133u {vdd} 133.003u 0
+ 136u 0 136.003u {vdd})
vboost drive_boost 0 pwl(0 0 5u 0 5.003u {vdd} 123u {vdd} 123.003u 0 127u 0 127.003u {vdd} 133u {vdd} 133.003u 0 137u 0 
+ 137.003u {vdd})
venable drive_enable 0 pwl(0 0 113u 0 113.003u {vdd} 116u {vdd} 116.003u 0 119u 0 119.003u {vdd} 121u {vdd} 121.003u 0 
+ 129u 0 129.003u {vdd} 131u {vdd} 131.003u 0)
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rwake drive_wake wake 1k
rboost drive_boost boost 1k
renable drive_enable cmp_en 1k

xdut code4 code3 code2 code1 code0 wake boost cmp_en vrail cmp_en_n vdd vddh 0 trim_dac

* seventeen pixels on supplies of their own, armed and dark, so that each takes its wake charge from vrail
* and none adds its own current to the check current below. Their storage reset is on (srst_n at 0),
* as the logic holds it in reset, so that no storage node floats: with it off the operating point at slow
* converged only through ngspice's transient fallback
vpixel pixel_vdd 0 {vdd}
vpixel_high pixel_vddh 0 {vddh}
varm arm_n 0 pwl(0 0 0.5u 0 0.503u {vdd})
vpixels vrail pixel_rail 0
xpixels pixel_vdd 0 pixel_vddh pixel_vddh arm_n cmp_en cmp_en_n 0 0 pixel_vddh 0 0 0 pixel_vdd pixel_vddh
+ pixel_rail 0 pixel m=17
crail vrail 0 50f
crailn cmp_en_n 0 50f

* check current, 0.2 uA a pixel through a header like the pixel's. the unit is set a little low
* because the copies sit at a higher drain voltage
iunit pixel_vddh sink_bias 0.195u
xunit sink_bias sink_bias 0 0 sg13_hv_nmos w=0.3u l=4u
vsense vrail sink_supply 0
xheader sink_top cmp_en_n sink_supply pixel_vddh sg13_hv_pmos w=0.3u l=0.45u m=17
xsink sink_top sink_bias 0 0 sg13_hv_nmos w=0.3u l=4u m=17

.control
save v(vrail) v(cmp_en) v(cmp_en_n) v(vdd) v(vddh) i(vsupply) i(vhigh) i(vsense) i(vpixels)
save v(code4) v(code3) v(code2) v(code1) v(code0) v(wake) v(boost) v(xdut.code0_n) v(xdut.code1_n)
save v(xdut.code2_n) v(xdut.code3_n) v(xdut.code4_n) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2)
save v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9)
save v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
save v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21)
save v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27)
save v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31) v(xdut.mux1_0) v(xdut.mux1_1)
save v(xdut.mux1_2) v(xdut.mux1_3) v(xdut.mux1_4) v(xdut.mux1_5) v(xdut.mux1_6) v(xdut.mux1_7)
save v(xdut.mux1_8) v(xdut.mux1_9) v(xdut.mux1_10) v(xdut.mux1_11) v(xdut.mux1_12)
save v(xdut.mux1_13) v(xdut.mux1_14) v(xdut.mux1_15) v(xdut.mux2_0) v(xdut.mux2_1) v(xdut.mux2_2)
save v(xdut.mux2_3) v(xdut.mux2_4) v(xdut.mux2_5) v(xdut.mux2_6) v(xdut.mux2_7) v(xdut.mux3_0)
save v(xdut.mux3_1) v(xdut.mux3_2) v(xdut.mux3_3) v(xdut.mux4_0) v(xdut.mux4_1) v(xdut.select)
set lv_nodes = ( code4 code3 code2 code1 code0 xdut.code0_n xdut.code1_n xdut.code2_n xdut.code3_n )
set lv_nodes = ( $lv_nodes xdut.code4_n xdut.tap0 xdut.tap1 xdut.tap2 xdut.tap3 xdut.tap4 xdut.tap5 xdut.tap6 xdut.tap7 )
set lv_nodes = ( $lv_nodes xdut.tap8 xdut.tap9 xdut.tap10 xdut.tap11 xdut.tap12 xdut.tap13 xdut.tap14 xdut.tap15 )
set lv_nodes = ( $lv_nodes xdut.tap16 xdut.tap17 xdut.tap18 xdut.tap19 xdut.tap20 xdut.tap21 xdut.tap22 xdut.tap23 )
set lv_nodes = ( $lv_nodes xdut.tap24 xdut.tap25 xdut.tap26 xdut.tap27 xdut.tap28 xdut.tap29 xdut.tap30 xdut.tap31 )
set lv_nodes = ( $lv_nodes xdut.mux1_0 xdut.mux1_1 xdut.mux1_2 xdut.mux1_3 xdut.mux1_4 xdut.mux1_5 xdut.mux1_6 )
set lv_nodes = ( $lv_nodes xdut.mux1_7 xdut.mux1_8 xdut.mux1_9 xdut.mux1_10 xdut.mux1_11 xdut.mux1_12 xdut.mux1_13 )
set lv_nodes = ( $lv_nodes xdut.mux1_14 xdut.mux1_15 xdut.mux2_0 xdut.mux2_1 xdut.mux2_2 xdut.mux2_3 xdut.mux2_4 )
set lv_nodes = ( $lv_nodes xdut.mux2_5 xdut.mux2_6 xdut.mux2_7 xdut.mux3_0 xdut.mux3_1 xdut.mux3_2 xdut.mux3_3 )
set lv_nodes = ( $lv_nodes xdut.mux4_0 xdut.mux4_1 xdut.select )
tran 2n 140u 0 10n

let supply = v(vdd)[0]
let power = -(v(vdd) * i(vsupply) + v(vddh) * i(vhigh))
meas tran idle avg power from=2u to=4u
meas tran boosted avg power from=7u to=8u

* rail level at each code of the ramp
let levels = vector(32)
let k = 0
while k < 32
  let t1 = 10.5u + 3u * k
  let t2 = 11u + 3u * k
  meas tran level avg v(vrail) from=$&t1 to=$&t2
  let levels[k] = level
  let k = k + 1
end
let steps = levels[1,31] - levels[0,30]

* settling to 2 mV and overshoot past the final level after each edge. the rail wakes at 5, 127
* and 137 us and has the two cycles before cmp_en, the codes change from 8 us on
let edges = vector(38)
let spans = vector(38)
let edges[0] = 5u
let edges[1] = 127u
let edges[2] = 137u
let spans[0] = 2u
let spans[1] = 2u
let spans[2] = 2u
let k = 0
while k < 32
  let edges[k + 3] = 8u + 3u * k
  let k = k + 1
end
let edges[35] = 104u
let edges[36] = 107u
let edges[37] = 110u
let k = 3
while k < 38
  let spans[k] = 3u
  let k = k + 1
end
let settles = vector(38)
let overshoots = vector(38)
let k = 0
while k < 38
  let t0 = edges[k]
  let t2 = t0 + spans[k]
  let t1 = t2 - 0.5u
  let tb = t0 - 0.2u
  meas tran before avg v(vrail) from=$&tb to=$&t0
  meas tran final avg v(vrail) from=$&t1 to=$&t2
  let window = (time ge t0) * (time le t2)
  let away = (abs(v(vrail) - final) gt 2m) * window
  let late = vecmax(away * time) - t0
  let settles[k] = late * (late gt 0)
  let direction = 2 * (final gt before) - 1
  let beyond = vecmax(direction * (v(vrail) - final) * window)
  let overshoots[k] = beyond * (beyond gt 0)
  let k = k + 1
end

* charge that the pixels take from the rail at the wake
meas tran wake_charge integ i(vpixels) from=113u to=113.5u

* droop and wake at the enable edge
meas tran unloaded avg v(vrail) from=112.5u to=113u
meas tran loaded avg v(vrail) from=115.5u to=116u
meas tran lowest min v(vrail) from=113u to=113.5u
meas tran check_current avg i(vsense) from=115.5u to=116u
let away = (abs(v(vrail) - loaded) gt 2m) * (time ge 113u) * (time le 116u)
let late = vecmax(away * time) - 113u
let recover = late * (late gt 0)
meas tran header_on trig v(cmp_en) val=0.5*supply rise=1 targ v(cmp_en_n) val=0.5*supply fall=1
meas tran header_high avg v(cmp_en_n) from=112.5u to=113u
meas tran header_low avg v(cmp_en_n) from=115.5u to=116u

* range of every node that touches an lv device, margin to vss - 0.1 V and vdd + 0.1 V
let lv_max_v = -1
let lv_min_v = 1
let lv_margin_mv = 1000
set high_node = none
set low_node = none
set worst_node = none
foreach node $lv_nodes
  let high = vecmax(v($node))
  let low = vecmin(v($node))
  let margin = 1000 * (supply + 0.1 - high)
  if 1000 * (low + 0.1) < margin
    let margin = 1000 * (low + 0.1)
  end
  if high > lv_max_v
    let lv_max_v = high
    set high_node = $node
  end
  if low < lv_min_v
    let lv_min_v = low
    set low_node = $node
  end
  if margin < lv_margin_mv
    let lv_margin_mv = margin
    set worst_node = $node
  end
end
echo "lv node range: highest at $high_node, lowest at $low_node, least margin at $worst_node"

let rail_min_v = levels[0]
let rail_max_v = levels[31]
let rail_span_mv = 1000 * (rail_max_v - rail_min_v)
let rail_mid_mv = 1000 * (levels[16] - supply)
let range_low_mv = 1000 * (supply - 0.16 - rail_min_v)
let range_high_mv = 1000 * (rail_max_v - supply - 0.15)
let step_min_mv = 1000 * vecmin(steps)
let step_max_mv = 1000 * vecmax(steps)
let settle_boost_us = 1e6 * vecmax(settles[0,2])
let settle_code_us = 1e6 * vecmax(settles[3,37])
let settle_us = 1e6 * vecmax(settles)
let overshoot_boost_mv = 1000 * vecmax(overshoots[0,2])
let overshoot_code_mv = 1000 * vecmax(overshoots[3,37])
let overshoot_mv = 1000 * vecmax(overshoots)
let wake_charge_fc = 1e15 * wake_charge
let droop_mv = 1000 * (unloaded - loaded)
let wake_dip_mv = 1000 * (unloaded - lowest)
let wake_recover_ns = 1e9 * recover
let check_ua = 1e6 * check_current
let header_ns = 1e9 * header_on
let header_gap_mv = 1000 * (unloaded - header_high)
let header_low_mv = 1000 * header_low
let idle_uw = 1e6 * idle
let boost_uw = 1e6 * boosted
print rail_min_v rail_max_v rail_span_mv rail_mid_mv range_low_mv range_high_mv
print step_min_mv step_max_mv settle_boost_us settle_code_us settle_us
print overshoot_boost_mv overshoot_code_mv overshoot_mv wake_charge_fc
print droop_mv wake_dip_mv wake_recover_ns check_ua header_ns header_gap_mv header_low_mv idle_uw boost_uw
print lv_max_v lv_min_v lv_margin_mv
.endc
.end
