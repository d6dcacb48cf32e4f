* power
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/detector.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Xdet strip in vref detector
Xchannel in out vref ibias vdd 0 channel
Cload out 0 1p

* guess for the operating point, which otherwise fails to converge in some samples
.nodeset v(in)={vdd-0.385}

.options method=gear
.control
set num_threads=1
save i(Vdd) v(vdd)

* short transient from the operating point, with its drift
tran 1n 2u 0 5n
meas tran early avg i(Vdd) from=0.5u to=1u
meas tran late avg i(Vdd) from=1.5u to=2u
meas tran supply avg v(vdd) from=1.5u to=2u
let power_mw = -1000*late*supply
let drift_uw = 1e6*abs(late - early)*supply
echo "power_mw = $&power_mw"
echo "drift_uw = $&drift_uw"
.endc
.end
