* power by block
Vdd vdd 0 {vdd}

* one supply branch a block, so that each block's current can be read
Vbias_supply vdd vdd_bias 0
Vcsa_supply vdd vdd_csa 0
Vint1_supply vdd vdd_int1 0
Vint2_supply vdd vdd_int2 0
Vfast_supply vdd vdd_fast 0

* the channel's blocks as the channel cell connects them, the bias reference counted with the bias cell
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/benches/detector.spice
Ibias vdd_bias ibias 10u
Rbias vdd_bias ibias 10meg
Xdet strip in vref detector
Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vdd_bias 0 bias
Xcsa in csaout csabuf b1 b1 b2 b2 vsink vcascp vload vfold vloadc vfollow vco nbias vdd_csa 0 csa
Xfeedback in csaout d vgf 0 df feedback
Xdifferentiator csabuf d sum 0 differentiator
Xintegrator1 sum vrefout v1 v1 nbias vdd_int1 0 integrator1
Xintegrator2 v1 vref vbl out out vrefbuf vrefbuf vblbuf vblbuf vrefout nbias vdd_int2 0 integrator2
Cload out 0 1p
Xfastshaper csabuf df vref fout fastbias fastbias vdd_fast 0 fastshaper
Xfastholder fout vbl df nbias vdd_fast 0 fastholder
.nodeset v(in)={vdd-0.385} v(vref)={vdd-0.385} v(df)={vdd-0.385} v(fout)=0.25

.options method=gear
.control
set num_threads=1
save v(vdd) i(Vdd) i(Vbias_supply) i(Vcsa_supply) i(Vint1_supply) i(Vint2_supply) i(Vfast_supply)

* short transient from the operating point, as the power bench runs it
tran 1n 2u 0 5n
meas tran supply avg v(vdd) from=1.5u to=2u
meas tran total avg i(Vdd) from=1.5u to=2u
meas tran bias avg i(Vbias_supply) from=1.5u to=2u
meas tran csa avg i(Vcsa_supply) from=1.5u to=2u
meas tran int1 avg i(Vint1_supply) from=1.5u to=2u
meas tran int2 avg i(Vint2_supply) from=1.5u to=2u
meas tran fast avg i(Vfast_supply) from=1.5u to=2u
let total_mw = -1000*total*supply
let bias_mw = 1000*bias*supply
let csa_mw = 1000*csa*supply
let integrator1_mw = 1000*int1*supply
let integrator2_mw = 1000*int2*supply
let fast_mw = 1000*fast*supply
echo "total_mw = $&total_mw"
echo "bias_mw = $&bias_mw"
echo "csa_mw = $&csa_mw"
echo "integrator1_mw = $&integrator1_mw"
echo "integrator2_mw = $&integrator2_mw"
echo "fast_mw = $&fast_mw"
.endc
.end
