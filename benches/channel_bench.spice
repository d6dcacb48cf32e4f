* channel testbench set-up

* levels above the leaf cells
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/detector.spice

* bias current with its source resistance, strip and next-stage load
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Xdet strip in vref detector
Xchannel in out vref ibias vdd 0 channel
Cload out 0 1p

* start Newton near the solution at in and vref, which otherwise fails to converge in some samples and corners
.nodeset v(in)={vdd-0.385} v(vref)={vdd-0.385}
