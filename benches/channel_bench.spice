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
Xchannel in out fout hit vth vref ibias vdd 0 channel
Cload out 0 1p

* threshold as the chip sets it, vthstep above vbl through the chip's 10 kohm line, and the hit input it drives
* A fast bench alters vthstep to the fast baseline plus 1.5 fC times the fast gain that it measures.
.param vthstep=70m
Evth vthset 0 xchannel.vbl 0 1
Vthstep vthsrc vthset dc {vthstep}
Rth vthsrc vth 10k
Chit hit 0 20f

* start Newton near the solution at in, vref, df and fout, which otherwise fails to converge in some samples and corners
.nodeset v(in)={vdd-0.385} v(vref)={vdd-0.385} v(xchannel.df)={vdd-0.385} v(fout)=0.25
