Bitline bias and reservoir entering standby, supply current once parked
.options method=gear reltol=1e-4
.include $ROOT/build/kit/sg13g2_stdcell.spice
.include $ROOT/spice/weiro_reservoir.spice

* SUPPLY
* The bias and reservoir draw through their own branch, which counts current into them as positive.
vdd VDD 0 {vdd}
vss VSS 0 0
vbias VDD PWR_BIAS 0

* STANDBY ENTRY
* BIAS_OFF from the control logic through the macro's own inverter, rising at 30 ns.
vbiasoff BIAS_OFF_SRC 0 pwl(0 0 30n 0 30.1n {vdd})
rbiasoff BIAS_OFF_SRC BIAS_OFF 100
xbiasen BIAS_EN BIAS_OFF VDD VSS sg13g2_inv_1

* BIAS, RESERVOIR AND LINE LOADS
xbias BIAS_EN VBN VBP PWR_BIAS VSS weiro_blbias
xreservoir VBN VBP PWR_BIAS VSS weiro_reservoir
* the amplifiers' and write drivers' gates on the bias lines
xloadn VBN VSS cparasitic C=3.8p
xloadp VBP VSS cparasitic C=3.8p
.nodeset v(vbn)={vdd-0.15} v(vbp)=0.14 v(xbias.vbl)={vdd/2}

.save i(vbias) v(vdd) v(vbn) v(vbp) v(xbias.vbl)
.control
tran 50p 400n 0 2n
* The figure is taken 340 ns after entry, once every parked node has settled (macro notes).
let ion = -1e30
let ioff = -1e30
meas tran ion avg i(vbias) from=20n to=29n
meas tran ioff avg i(vbias) from=370n to=400n
* A failed measure may also leave 0, and the bias draws current in both states, so zero fails too.
if (ion <= 0) or (ioff <= 0) or (time[length(time) - 1] < 399.9n)
  echo "bias current not measured"
  quit 1
end
let vbn_end = v(vbn)[length(time) - 1]
let vbp_end = v(vbp)[length(time) - 1]
let vmax = v(vdd)[length(time) - 1]
if (vbn_end > 0.05) or (vbp_end < vmax - 0.05)
  echo "bias lines not parked at the rails"
  quit 1
end
let bias_on_ua = ion * 1e6
let bias_off_ua = ioff * 1e6
echo "bias_on_ua = $&bias_on_ua"
echo "bias_off_ua = $&bias_off_ua"
.endc
.end
