* discriminator
Vdd vdd 0 {vdd}
Vdisc vdd vdddisc 0

* bias cell with the channel's reference current, for nbias and vbl
Iref vdd ibias 10u
Rref vdd ibias 10meg
Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vdd 0 bias

* threshold 65 mV above vbl through the chip's 10 kohm line
.param vthstep=65m
Evth vthset 0 vbl 0 1
Vthstep vthsrc vthset dc {vthstep}
Rth vthsrc inn 10k

* fast output stand-in above vbl, a slow triangle across the threshold in the first run
* The second run swaps it for a step from the baseline to 10 mV beyond the rising trip point
* and a pulse clipped at the supply.
.param triangle=1 steps=0 trip=0 overdrive=10m clip=0.95
Einp inpset 0 vbl 0 1
Vtriangle inpmid inpset PWL(0 {triangle*(vthstep-30m)} 0.2u {triangle*(vthstep-30m)}
+ 2.2u {triangle*(vthstep+30m)} 4.2u {triangle*(vthstep-30m)})
Vsteps inpsrc inpmid PWL(0 0 0.2u 0 0.201u {steps*(vthstep+trip+overdrive)} 0.4u {steps*(vthstep+trip+overdrive)}
+ 0.401u 0 0.6u 0 0.601u {steps*clip} 0.8u {steps*clip} 0.801u 0)
Rinp inpsrc inp 2k

Xdut inp inn hit nbias vdddisc 0 discriminator
Chit hit 0 20f

.options method=gear
.control
set num_threads=1
save v(inp) v(inn) v(hit) v(vdd) i(vdisc)
save v(xdut.tail1) v(xdut.left1) v(xdut.right1) v(xdut.tail2) v(xdut.left2) v(xdut.right2) v(xdut.pout) v(xdut.stage)

* levels at rest, inp 30 mV below the threshold
op
foreach node tail1 left1 right1 tail2 left2 right2 pout stage
  let level = v(xdut.$node)
  echo "{$node}_v = $&level"
end

* trip points on the triangle
* The step is held to 1 ns, because a coarser step stalls on the edge in one mismatch sample.
tran 1n 4.2u 0 1n
meas tran supply avg v(vdd) from=0.1u to=0.2u
meas tran idle avg i(vdisc) from=0.1u to=0.2u
let half = 0.5*supply
set half = "$&half"
let diff = v(inp) - v(inn)
let up = 1
let down = 1
meas tran up find diff when v(hit)=$half rise=1
meas tran down find diff when v(hit)=$half fall=1
if (abs(up) < 0.1) & (abs(down) < 0.1)
  let hysteresis_mv = 1000*(up - down)
  let vos_mv = 500*(up + down)
  let supply_ua = 1e6*idle
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "vos_mv = $&vos_mv"
  echo "supply_ua = $&supply_ua"

  * rerun from the step with its level 10 mV beyond the rising trip point
  alterparam trip = $&up
  alterparam triangle = 0
  alterparam steps = 1
  reset
  tran 0.05n 1u 0 0.2n
  let delay = -1
  let clipped = -1
  let release = -1
  meas tran delay trig at=0.2005u targ v(hit) val=$half rise=1
  meas tran clipped trig at=0.6005u targ v(hit) val=$half rise=2
  meas tran release trig at=0.8005u targ v(hit) val=$half fall=2
  if (delay > 0) & (clipped > 0) & (release > 0)
    let delay_ns = 1e9*delay
    let clipped_delay_ns = 1e9*clipped
    let release_ns = 1e9*release
    echo "delay_ns = $&delay_ns"
    echo "clipped_delay_ns = $&clipped_delay_ns"
    echo "release_ns = $&release_ns"
  else
    echo "hit edges after the steps not found"
  end
else
  echo "trip points not found"
end
.endc
.end
