trim dac rail span, settling, droop and power

vsupply vdd 0 {vdd}
vhigh vddh 0 {vddh}

* column reference stand-in
ibias 0 nbias 0.25u
xreference nbias nbias 0 0 sg13_lv_nmos w=4u l=2u

* code 16, boost at 5 us, ramp 0 to 31 every 3 us from 8 us, then 31 to 0, 0 to 31 and back to 16
vcode0 drive0 0 pwl(0 0 11u 0 11.003u {vdd} 14u {vdd} 14.003u 0 17u 0 17.003u {vdd} 20u {vdd} 
+ 20.003u 0 23u 0 23.003u {vdd} 26u {vdd} 26.003u 0 29u 0 29.003u {vdd} 32u {vdd} 32.003u 0 35u 0 
+ 35.003u {vdd} 38u {vdd} 38.003u 0 41u 0 41.003u {vdd} 44u {vdd} 44.003u 0 47u 0 47.003u {vdd} 
+ 50u {vdd} 50.003u 0 53u 0 53.003u {vdd} 56u {vdd} 56.003u 0 59u 0 59.003u {vdd} 62u {vdd} 
+ 62.003u 0 65u 0 65.003u {vdd} 68u {vdd} 68.003u 0 71u 0 71.003u {vdd} 74u {vdd} 74.003u 0 77u 0 
+ 77.003u {vdd} 80u {vdd} 80.003u 0 83u 0 83.003u {vdd} 86u {vdd} 86.003u 0 89u 0 89.003u {vdd} 
+ 92u {vdd} 92.003u 0 95u 0 95.003u {vdd} 98u {vdd} 98.003u 0 101u 0 101.003u {vdd} 104u {vdd} 
+ 104.003u 0 107u 0 107.003u {vdd} 110u {vdd} 110.003u 0)
vcode1 drive1 0 pwl(0 0 14u 0 14.003u {vdd} 20u {vdd} 20.003u 0 26u 0 26.003u {vdd} 32u {vdd} 
+ 32.003u 0 38u 0 38.003u {vdd} 44u {vdd} 44.003u 0 50u 0 50.003u {vdd} 56u {vdd} 56.003u 0 62u 0 
+ 62.003u {vdd} 68u {vdd} 68.003u 0 74u 0 74.003u {vdd} 80u {vdd} 80.003u 0 86u 0 86.003u {vdd} 
+ 92u {vdd} 92.003u 0 98u 0 98.003u {vdd} 104u {vdd} 104.003u 0 107u 0 107.003u {vdd} 110u {vdd} 
+ 110.003u 0)
vcode2 drive2 0 pwl(0 0 20u 0 20.003u {vdd} 32u {vdd} 32.003u 0 44u 0 44.003u {vdd} 56u {vdd} 
+ 56.003u 0 68u 0 68.003u {vdd} 80u {vdd} 80.003u 0 92u 0 92.003u {vdd} 104u {vdd} 104.003u 0 107u 0 
+ 107.003u {vdd} 110u {vdd} 110.003u 0)
vcode3 drive3 0 pwl(0 0 32u 0 32.003u {vdd} 56u {vdd} 56.003u 0 80u 0 80.003u {vdd} 104u {vdd} 
+ 104.003u 0 107u 0 107.003u {vdd} 110u {vdd} 110.003u 0)
vcode4 drive4 0 pwl(0 {vdd} 8u {vdd} 8.003u 0 56u 0 56.003u {vdd} 104u {vdd} 104.003u 0 107u 0 
+ 107.003u {vdd})
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
vboost drive_boost 0 pwl(0 0 5u 0 5.003u {vdd})
rboost drive_boost boost 1k
venable drive_enable 0 pwl(0 0 113u 0 113.003u {vdd} 116u {vdd} 116.003u 0)
renable drive_enable cmp_en 1k

xdut code4 code3 code2 code1 code0 boost cmp_en nbias vrail cmp_en_n vdd vddh 0 trim_dac

* seventeen sleep inverters, 3.4 uA while enabled plus 40 fC of wake charge
cheaders cmp_en_n 0 40f
iload vrail 0 pwl(0 0 113u 0 113.001u 11.4u 113.005u 11.4u 113.006u 3.4u 116u 3.4u 116.001u 0)

.control
save v(vrail) v(cmp_en) v(cmp_en_n) v(vdd) v(vddh) i(vsupply) i(vhigh)
tran 2n 117u 0 10n

let supply = v(vdd)[0]
let power = -(v(vdd) * i(vsupply) + v(vddh) * i(vhigh))
meas tran idle avg power from=3u to=5u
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

* settling to 2 mV after each edge
let edges = vector(36)
let edges[0] = 5u
let k = 0
while k < 32
  let edges[k + 1] = 8u + 3u * k
  let k = k + 1
end
let edges[33] = 104u
let edges[34] = 107u
let edges[35] = 110u
let settles = vector(36)
let k = 0
while k < 36
  let t0 = edges[k]
  let t2 = t0 + 3u
  let t1 = t2 - 0.5u
  meas tran final avg v(vrail) from=$&t1 to=$&t2
  let away = (abs(v(vrail) - final) gt 2m) * (time ge t0) * (time le t2)
  let late = vecmax(away * time) - t0
  let settles[k] = late * (late gt 0)
  let k = k + 1
end

* droop and wake at the enable edge
meas tran unloaded avg v(vrail) from=112.5u to=113u
meas tran loaded avg v(vrail) from=115.5u to=116u
meas tran lowest min v(vrail) from=113u to=113.5u
let away = (abs(v(vrail) - loaded) gt 2m) * (time ge 113u) * (time le 116u)
let late = vecmax(away * time) - 113u
let recover = late * (late gt 0)
meas tran header_on trig v(cmp_en) val=0.5*supply rise=1 targ v(cmp_en_n) val=0.5*supply fall=1
meas tran header_high avg v(cmp_en_n) from=112.5u to=113u
meas tran header_low avg v(cmp_en_n) from=115.5u to=116u

let rail_min_v = levels[0]
let rail_max_v = levels[31]
let rail_span_mv = 1000 * (rail_max_v - rail_min_v)
let rail_mid_mv = 1000 * (levels[16] - supply)
let range_low_mv = 1000 * (supply - 0.16 - rail_min_v)
let range_high_mv = 1000 * (rail_max_v - supply - 0.15)
let step_min_mv = 1000 * vecmin(steps)
let step_max_mv = 1000 * vecmax(steps)
let settle_boost_us = 1e6 * settles[0]
let settle_code_us = 1e6 * vecmax(settles[1,35])
let settle_us = 1e6 * vecmax(settles)
let droop_mv = 1000 * (unloaded - loaded)
let wake_dip_mv = 1000 * (unloaded - lowest)
let wake_recover_ns = 1e9 * recover
let header_ns = 1e9 * header_on
let header_gap_mv = 1000 * (unloaded - header_high)
let header_low_mv = 1000 * header_low
let idle_uw = 1e6 * idle
let boost_uw = 1e6 * boosted
print rail_min_v rail_max_v rail_span_mv rail_mid_mv range_low_mv range_high_mv
print step_min_mv step_max_mv settle_boost_us settle_code_us settle_us
print droop_mv wake_dip_mv wake_recover_ns header_ns header_gap_mv header_low_mv idle_uw boost_uw
.endc
.end
