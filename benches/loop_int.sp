* integrator loops and shaper step

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

* Supply
vdd vdd 0 {vdd}

* Shaper with every loop brought out
* Each copy has its own bias cell, fed like the channel's, because a shared nbias couples the
* copies and spoils the double injection. 9 kOhm stands for the CSA's closed-loop output resistance.
.subckt shaper source out drive1 load1 drive2 load2 drive3 load3 drive4 load4 vdd vss
iref vdd ibias 10u
rref vdd ibias 10meg
xbias ibias vgf ref bl nbias vsink vcascp vload vfold vloadc vfollow vco vdd vss bias
rcsa source a 9k
xd a d sum vss differentiator
xint1 sum refout load1 drive1 nbias vdd vss integrator1
xint2 load1 ref bl load2 drive2 load3 drive3 load4 drive4 refout nbias vdd vss integrator2
cload load2 vss 1p
.ends shaper

* Shaper under a 40 mV falling step
vstep source 0 dc 0.6 pulse(0.6 0.56 100n 10n 10n 2u 4u)
xstep source out v1 v1 out out rb rb bb bb vdd 0 shaper
vquiet quiet 0 0.6

* Loop probes, loops 1 and 2 for the integrators, 3 and 4 for the vref and vbl buffers
* Copy a takes the series voltage and copy b the shunt current (Middlebrook's method).
xp1a quiet o1a d1a l1a o1a o1a r1a r1a b1a b1a vdd 0 shaper
vinject1a l1a d1a dc 0 ac 1
xp1b quiet o1b d1b l1b o1b o1b r1b r1b b1b b1b vdd 0 shaper
vsense1b l1b d1b dc 0
iinject1b 0 l1b dc 0 ac 1

xp2a quiet l2a v2a v2a d2a l2a r2a r2a b2a b2a vdd 0 shaper
vinject2a l2a d2a dc 0 ac 1
xp2b quiet l2b v2b v2b d2b l2b r2b r2b b2b b2b vdd 0 shaper
vsense2b l2b d2b dc 0
iinject2b 0 l2b dc 0 ac 1

xp3a quiet o3a v3a v3a o3a o3a d3a l3a b3a b3a vdd 0 shaper
vinject3a l3a d3a dc 0 ac 1
xp3b quiet o3b v3b v3b o3b o3b d3b l3b b3b b3b vdd 0 shaper
vsense3b l3b d3b dc 0
iinject3b 0 l3b dc 0 ac 1

xp4a quiet o4a v4a v4a o4a o4a r4a r4a d4a l4a vdd 0 shaper
vinject4a l4a d4a dc 0 ac 1
xp4b quiet o4b v4b v4b o4b o4b r4b r4b d4b l4b vdd 0 shaper
vsense4b l4b d4b dc 0
iinject4b 0 l4b dc 0 ac 1

.control
set num_threads=1
save v(v1) v(out) v(xstep.ref) v(l1a) v(d1a) i(vsense1b) v(l2a) v(d2a) i(vsense2b) v(l3a) v(d3a) i(vsense3b) v(l4a) v(d4a) i(vsense4b)

* Combine the two injections into the loop gain
* tv = -v(drive)/v(load) with the voltage, ti = i(into drive)/i(into load) with the current
ac dec 40 10k 2g
let buffer_pm = 1000
let buffer_loops = 0
foreach loop 1 2 3 4
  let tv = -v(d{$loop}a)/v(l{$loop}a)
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
    if $loop > 2
      let buffer_loops = buffer_loops + 1
      if pm < buffer_pm
        let buffer_pm = pm
      end
    end
  else
    echo "loop $loop: no unity-gain crossing"
  end
end

* Report the weaker of the two buffer loops
if buffer_loops = 2
  echo "buffer_pm_deg = $&buffer_pm"
else
  echo "buffer loops not measured"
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
  let vref_v = v(xstep.ref)[0]
  echo "vref_v = $&vref_v"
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
