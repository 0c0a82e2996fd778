molsnap trip match: one array pixel and the replica, each set to a level, released and bisected to its own trip

.option method=gear reltol=1e-4 gmin=1e-15
.include spice/replica.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
iibias vddh ibias 0.25u

.subckt line in out c=60f
rdrive in out 2k
cline out 0 {c}
.ends line

* forced levels, bisected below
vforce_pixel level_pixel 0 0.6
vforce_replica level_replica 0 0.6
rforce_pixel level_pixel vref_pixel 10k
rforce_replica level_replica vref_replica 10k

* one search step: force and arm, release, wake, evaluate
* both integrating nodes float from 1.5 us before the wake, as in a frame, and the trip is the level
* that each holds just before the wake
vwake s_wake 0 pwl(0 0 0.2u 0 0.203u {vdd})
vboost s_boost 0 pwl(0 0 0.5u 0 0.503u {vdd})
vfrc s_frc 0 pwl(0 0 0.5u 0 0.503u {vddh} 3.5u {vddh} 3.503u 0)
varm s_arm_n 0 pwl(0 {vdd} 2u {vdd} 2.003u 0 3u 0 3.003u {vdd})
vcmp s_cmp_en 0 pwl(0 0 5u 0 5.003u {vdd} 8u {vdd} 8.003u 0)
veval s_eval 0 pwl(0 0 6u 0 6.003u {vdd} 7u {vdd} 7.003u 0)
vcode4 s_code4 0 {vdd}
vlow s_low 0 0
vhigh s_high 0 {vddh}
xl_wake s_wake wake line c=10f
xl_boost s_boost boost line c=10f
xl_frc s_frc frc line c=10f
xl_arm s_arm_n arm_n line c=80f
xl_cmp s_cmp_en cmp_en line c=80f
xl_eval s_eval eval line c=80f
xl_code4 s_code4 code4 line c=10f

* rail and bias as in the column, middle code
xload col col_rep s_low s_low ibias nbias vdd 0 column_load
xtrim code4 s_low s_low s_low s_low wake boost cmp_en vrail cmp_en_n vdd vddh 0 trim_dac
crail vrail 0 50f

* pixel with a force switch equal to the replica's, and the replica
xpixel pd col s_high s_high arm_n cmp_en cmp_en_n eval s_high s_high s_low s_low s_low vdd vddh vrail 0 pixel
xforce pd frc vref_pixel 0 sg13_hv_nmos w=0.3u l=0.45u
xreplica pd_rep col_rep s_high s_high arm_n cmp_en cmp_en_n eval s_high s_high s_low s_low s_low frc vref_replica vdd vddh vrail 0 replica

.control
* bisect on the set levels, and take the trip from the levels that pd held just before the wake
let low_pixel = 0.3
let high_pixel = 0.9
let low_replica = 0.3
let high_replica = 0.9
let pd_low_pixel = 0
let pd_high_pixel = 0
let pd_low_replica = 0
let pd_high_replica = 0
let half = 0
repeat 14
  let mid_pixel = (low_pixel + high_pixel) / 2
  let mid_replica = (low_replica + high_replica) / 2
  alter vforce_pixel dc = mid_pixel
  alter vforce_replica dc = mid_replica
  tran 10n 8.5u 0 50n uic
  meas tran supply find v(vdd) at=8.4u
  meas tran q_pixel find v(xpixel.q) at=8.4u
  meas tran q_replica find v(xreplica.xpixel.q) at=8.4u
  meas tran pd_pixel find v(pd) at=4.99u
  meas tran pd_replica find v(pd_rep) at=4.99u
  let half = supply / 2
  if q_pixel > half
    let low_pixel = mid_pixel
    let pd_low_pixel = pd_pixel
  else
    let high_pixel = mid_pixel
    let pd_high_pixel = pd_pixel
  end
  if q_replica > half
    let low_replica = mid_replica
    let pd_low_replica = pd_replica
  else
    let high_replica = mid_replica
    let pd_high_replica = pd_replica
  end
  destroy all
end
let trip_pixel = (pd_low_pixel + pd_high_pixel) / 2
let trip_replica = (pd_low_replica + pd_high_replica) / 2
let offset = (trip_pixel - trip_replica) * 1000
let spread = (pd_high_pixel - pd_low_pixel + pd_high_replica - pd_low_replica) * 1000
echo "trip_pixel_v = $&trip_pixel"
echo "trip_replica_v = $&trip_replica"
echo "offset_mv = $&offset"
echo "bracket_mv = $&spread"
.endc
.end
