* integrator loops and shaper step

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

* Supply, references and bias
vdd vdd 0 {vdd}
vref ref 0 0.78
vbl bl 0 0.25
ibias 0 nbias 10u
xdiode nbias nbias 0 0 sg13_lv_nmos w=2u l=1u

* Shaper under a 40 mV falling step
* 9 kOhm stands for the CSA's closed-loop output resistance
vstep source 0 dc 0.6 pulse(0.6 0.56 100n 10n 10n 2u 4u)
rcsa source a 9k
xd a d sum 0 differentiator
xint1 sum ref v1 nbias vdd 0 integrator1
xint2 v1 ref bl out nbias vdd 0 integrator2
cload out 0 1p

* Loop probes
* Each probe repeats one cell with its loop opened between the op-amp output (drive) and
* everything it feeds (load); keep them in step with integrator1 and integrator2.
* Each probe has its own bias diode, because a shared nbias couples the copies and
* spoils the double injection.
* Copy a takes the series voltage and copy b the shunt current (Middlebrook's method).

* Integrator1 loop
.subckt probe1 ref bl vdd vss load drive
ibias vss nbias 10u
xdiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u
vsource source vss 0.6
rcsa source a 9k
xd a d sum vss differentiator
xamp ref sum drive nbias vdd vss opamp
xrf load sum vss rppd w=1u l=74.9u b=3
xcf load sum cap_cmim w=16.7u l=16.7u
xwsum sum vss cparasitic c=10f
xwout load vss cparasitic c=20f
xint2 load ref bl out nbias vdd vss integrator2
cload out vss 1p
.ends probe1

* Integrator2 loops, one subcircuit a loop
.subckt probe2 ref bl vdd vss load drive
ibias vss nbias 10u
xdiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u
vsource source vss 0.6
rcsa source a 9k
xd a d sum vss differentiator
xint1 sum ref in nbias vdd vss integrator1
xrefbuf ref refbuf refbuf nbias vdd vss opamp
xshiftref pbias nbias vss vss sg13_lv_nmos w=2u l=1u
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u
xpsource1 blshift pbias vdd vdd sg13_lv_pmos w=8u l=2u
xpsource2 fbshift pbias vdd vdd sg13_lv_pmos w=8u l=2u
xfollow1 vss bl blshift vdd sg13_lv_pmos w=20u l=2u
xfollow2 vss blbuf fbshift vdd sg13_lv_pmos w=20u l=2u
xblbuf blshift fbshift blbuf nbias vdd vss opamp
xbypass blbuf fbshift cap_cmim w=30u l=30u
xrin1 in in1 vss rppd w=1u l=19.2u b=0
xrin2 in1 plus vss rppd w=1u l=19.2u b=0
xrbl1 plus bl1 vss rppd w=1u l=19.2u b=0
xrbl2 bl1 bl2 vss rppd w=1u l=19.2u b=0
xrbl3 bl2 bl3 vss rppd w=1u l=19.2u b=0
xrbl4 bl3 bl4 vss rppd w=1u l=19.2u b=0
xrbl5 bl4 bl5 vss rppd w=1u l=19.2u b=0
xrbl6 bl5 bl6 vss rppd w=1u l=19.2u b=0
xrbl7 bl6 bl7 vss rppd w=1u l=19.2u b=0
xrbl8 bl7 bl8 vss rppd w=1u l=19.2u b=0
xrbl9 bl8 bl9 vss rppd w=1u l=19.2u b=0
xrbl10 bl9 bl10 vss rppd w=1u l=19.2u b=0
xrbl11 bl10 blbuf vss rppd w=1u l=19.2u b=0
xc2 plus vss cap_cmim w=48u l=48u
xamp plus minus drive nbias vdd vss opamp
xrref1 refbuf ref1 vss rppd w=1u l=19.2u b=0
xrref2 ref1 minus vss rppd w=1u l=19.2u b=0
xrfb1 minus fb1 vss rppd w=1u l=19.2u b=0
xrfb2 fb1 fb2 vss rppd w=1u l=19.2u b=0
xrfb3 fb2 fb3 vss rppd w=1u l=19.2u b=0
xrfb4 fb3 fb4 vss rppd w=1u l=19.2u b=0
xrfb5 fb4 fb5 vss rppd w=1u l=19.2u b=0
xrfb6 fb5 fb6 vss rppd w=1u l=19.2u b=0
xrfb7 fb6 fb7 vss rppd w=1u l=19.2u b=0
xrfb8 fb7 fb8 vss rppd w=1u l=19.2u b=0
xrfb9 fb8 fb9 vss rppd w=1u l=19.2u b=0
xrfb10 fb9 fb10 vss rppd w=1u l=19.2u b=0
xrfb11 fb10 load vss rppd w=1u l=19.2u b=0
xlead minus load cap_cmim w=6u l=6u
xwin in vss cparasitic c=20f
xwout load vss cparasitic c=20f
xwref refbuf vss cparasitic c=10f
xwbl blbuf vss cparasitic c=10f
cload load vss 1p
.ends probe2

.subckt probe3 ref bl vdd vss load drive
ibias vss nbias 10u
xdiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u
vsource source vss 0.6
rcsa source a 9k
xd a d sum vss differentiator
xint1 sum ref in nbias vdd vss integrator1
xrefbuf ref load drive nbias vdd vss opamp
xshiftref pbias nbias vss vss sg13_lv_nmos w=2u l=1u
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u
xpsource1 blshift pbias vdd vdd sg13_lv_pmos w=8u l=2u
xpsource2 fbshift pbias vdd vdd sg13_lv_pmos w=8u l=2u
xfollow1 vss bl blshift vdd sg13_lv_pmos w=20u l=2u
xfollow2 vss blbuf fbshift vdd sg13_lv_pmos w=20u l=2u
xblbuf blshift fbshift blbuf nbias vdd vss opamp
xbypass blbuf fbshift cap_cmim w=30u l=30u
xrin1 in in1 vss rppd w=1u l=19.2u b=0
xrin2 in1 plus vss rppd w=1u l=19.2u b=0
xrbl1 plus bl1 vss rppd w=1u l=19.2u b=0
xrbl2 bl1 bl2 vss rppd w=1u l=19.2u b=0
xrbl3 bl2 bl3 vss rppd w=1u l=19.2u b=0
xrbl4 bl3 bl4 vss rppd w=1u l=19.2u b=0
xrbl5 bl4 bl5 vss rppd w=1u l=19.2u b=0
xrbl6 bl5 bl6 vss rppd w=1u l=19.2u b=0
xrbl7 bl6 bl7 vss rppd w=1u l=19.2u b=0
xrbl8 bl7 bl8 vss rppd w=1u l=19.2u b=0
xrbl9 bl8 bl9 vss rppd w=1u l=19.2u b=0
xrbl10 bl9 bl10 vss rppd w=1u l=19.2u b=0
xrbl11 bl10 blbuf vss rppd w=1u l=19.2u b=0
xc2 plus vss cap_cmim w=48u l=48u
xamp plus minus out nbias vdd vss opamp
xrref1 load ref1 vss rppd w=1u l=19.2u b=0
xrref2 ref1 minus vss rppd w=1u l=19.2u b=0
xrfb1 minus fb1 vss rppd w=1u l=19.2u b=0
xrfb2 fb1 fb2 vss rppd w=1u l=19.2u b=0
xrfb3 fb2 fb3 vss rppd w=1u l=19.2u b=0
xrfb4 fb3 fb4 vss rppd w=1u l=19.2u b=0
xrfb5 fb4 fb5 vss rppd w=1u l=19.2u b=0
xrfb6 fb5 fb6 vss rppd w=1u l=19.2u b=0
xrfb7 fb6 fb7 vss rppd w=1u l=19.2u b=0
xrfb8 fb7 fb8 vss rppd w=1u l=19.2u b=0
xrfb9 fb8 fb9 vss rppd w=1u l=19.2u b=0
xrfb10 fb9 fb10 vss rppd w=1u l=19.2u b=0
xrfb11 fb10 out vss rppd w=1u l=19.2u b=0
xlead minus out cap_cmim w=6u l=6u
xwin in vss cparasitic c=20f
xwout out vss cparasitic c=20f
xwref load vss cparasitic c=10f
xwbl blbuf vss cparasitic c=10f
cload out vss 1p
.ends probe3

.subckt probe4 ref bl vdd vss load drive
ibias vss nbias 10u
xdiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u
vsource source vss 0.6
rcsa source a 9k
xd a d sum vss differentiator
xint1 sum ref in nbias vdd vss integrator1
xrefbuf ref refbuf refbuf nbias vdd vss opamp
xshiftref pbias nbias vss vss sg13_lv_nmos w=2u l=1u
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u
xpsource1 blshift pbias vdd vdd sg13_lv_pmos w=8u l=2u
xpsource2 fbshift pbias vdd vdd sg13_lv_pmos w=8u l=2u
xfollow1 vss bl blshift vdd sg13_lv_pmos w=20u l=2u
xfollow2 vss load fbshift vdd sg13_lv_pmos w=20u l=2u
xblbuf blshift fbshift drive nbias vdd vss opamp
xbypass load fbshift cap_cmim w=30u l=30u
xrin1 in in1 vss rppd w=1u l=19.2u b=0
xrin2 in1 plus vss rppd w=1u l=19.2u b=0
xrbl1 plus bl1 vss rppd w=1u l=19.2u b=0
xrbl2 bl1 bl2 vss rppd w=1u l=19.2u b=0
xrbl3 bl2 bl3 vss rppd w=1u l=19.2u b=0
xrbl4 bl3 bl4 vss rppd w=1u l=19.2u b=0
xrbl5 bl4 bl5 vss rppd w=1u l=19.2u b=0
xrbl6 bl5 bl6 vss rppd w=1u l=19.2u b=0
xrbl7 bl6 bl7 vss rppd w=1u l=19.2u b=0
xrbl8 bl7 bl8 vss rppd w=1u l=19.2u b=0
xrbl9 bl8 bl9 vss rppd w=1u l=19.2u b=0
xrbl10 bl9 bl10 vss rppd w=1u l=19.2u b=0
xrbl11 bl10 load vss rppd w=1u l=19.2u b=0
xc2 plus vss cap_cmim w=48u l=48u
xamp plus minus out nbias vdd vss opamp
xrref1 refbuf ref1 vss rppd w=1u l=19.2u b=0
xrref2 ref1 minus vss rppd w=1u l=19.2u b=0
xrfb1 minus fb1 vss rppd w=1u l=19.2u b=0
xrfb2 fb1 fb2 vss rppd w=1u l=19.2u b=0
xrfb3 fb2 fb3 vss rppd w=1u l=19.2u b=0
xrfb4 fb3 fb4 vss rppd w=1u l=19.2u b=0
xrfb5 fb4 fb5 vss rppd w=1u l=19.2u b=0
xrfb6 fb5 fb6 vss rppd w=1u l=19.2u b=0
xrfb7 fb6 fb7 vss rppd w=1u l=19.2u b=0
xrfb8 fb7 fb8 vss rppd w=1u l=19.2u b=0
xrfb9 fb8 fb9 vss rppd w=1u l=19.2u b=0
xrfb10 fb9 fb10 vss rppd w=1u l=19.2u b=0
xrfb11 fb10 out vss rppd w=1u l=19.2u b=0
xlead minus out cap_cmim w=6u l=6u
xwin in vss cparasitic c=20f
xwout out vss cparasitic c=20f
xwref refbuf vss cparasitic c=10f
xwbl load vss cparasitic c=10f
cload out vss 1p
.ends probe4

* Inject into each loop
xprobe1a ref bl vdd 0 load1a drive1a probe1
vinject1a load1a drive1a dc 0 ac 1
xprobe1b ref bl vdd 0 load1b drive1b probe1
vsense1b load1b drive1b dc 0
iinject1b 0 load1b dc 0 ac 1
xprobe2a ref bl vdd 0 load2a drive2a probe2
vinject2a load2a drive2a dc 0 ac 1
xprobe2b ref bl vdd 0 load2b drive2b probe2
vsense2b load2b drive2b dc 0
iinject2b 0 load2b dc 0 ac 1
xprobe3a ref bl vdd 0 load3a drive3a probe3
vinject3a load3a drive3a dc 0 ac 1
xprobe3b ref bl vdd 0 load3b drive3b probe3
vsense3b load3b drive3b dc 0
iinject3b 0 load3b dc 0 ac 1
xprobe4a ref bl vdd 0 load4a drive4a probe4
vinject4a load4a drive4a dc 0 ac 1
xprobe4b ref bl vdd 0 load4b drive4b probe4
vsense4b load4b drive4b dc 0
iinject4b 0 load4b dc 0 ac 1

.control
set num_threads=1
save v(v1) v(out) v(load1a) v(drive1a) i(vsense1b) v(load2a) v(drive2a) i(vsense2b) v(load3a) v(drive3a) i(vsense3b) v(load4a) v(drive4a) i(vsense4b)

* Combine the two injections into the loop gain
* tv = -v(drive)/v(load) with the voltage, ti = i(into drive)/i(into load) with the current
ac dec 40 10k 2g
foreach loop 1 2 3 4
  let tv = -v(drive{$loop}a)/v(load{$loop}a)
  let ti = i(vsense{$loop}b)/(1 - i(vsense{$loop}b))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_phase = 180/pi*cph(t)
  let crossing = -1
  let phase_c = 0
  meas ac crossing when t_db=0
  meas ac phase_c find t_phase when t_db=0
  if crossing > 0
    let pm = 180 + phase_c
    if $loop = 1
      echo "pm1_deg = $&pm"
    end
    if $loop = 2
      echo "pm2_deg = $&pm"
    end
    if $loop = 3
      echo "pm_refbuf_deg = $&pm"
    end
    if $loop = 4
      echo "pm_blbuf_deg = $&pm"
    end
  else
    echo "loop $loop: no unity-gain crossing"
  end
end

* Measure the step response
tran 0.5n 1.5u
let v1_base = -1
let v1_max = -1
let out_base = -1
let out_max = -1
meas tran v1_base find v(v1) at=95n
meas tran v1_max max v(v1) from=100n to=1.5u
meas tran out_base find v(out) at=95n
meas tran out_max max v(out) from=100n to=1.5u
if (v1_max > 0) & (out_max > 0)
  let v1_peak = 1000*(v1_max - v1_base)
  let out_peak = 1000*(out_max - out_base)
  echo "v1_peak_mv = $&v1_peak"
  echo "out_peak_mv = $&out_peak"
  echo "out_base_v = $&out_base"
  * Take the peak time midway between the crossings 1 uV below the maximum
  let level = out_max - 1u
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(out)=level rise=1
  meas tran t_fall when v(out)=level fall=1
  if (t_rise > 0) & (t_fall > 0)
    let tpk = 1e9*((t_rise + t_fall)/2 - 100n)
    echo "tpk_ns = $&tpk"
  else
    echo "peak time not found"
  end
else
  echo "step response not measured"
end
.endc
.end
