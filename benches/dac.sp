current DAC testbench
* ---------------------------------------------------------------------------
* dac.sp  current DAC testbench
* ---------------------------------------------------------------------------

.include ../build/xschem/current_dac.spice
.include ../build/xschem/adaptive_bias.spice

.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies and device under test
* ---------------------------------------------------------------------------
vvcc   vcc   gnd  {vdd}
vvddl  vddl  gnd  {vddl}
iiref  vcc   iref dc 100u

xdac iref en code4 code3 code2 code1 code0 idac1 idac2 irefcopy vcc vddl gnd current_dac

* ---------------------------------------------------------------------------
* Code and enable
* ---------------------------------------------------------------------------
* The code counts up by one every 200 ns from 0 to 31, then en falls
* for the last 400 ns.
vcode0  code0  gnd  pulse(0 {vddl}  200n 1n 1n  199n  400n)
vcode1  code1  gnd  pulse(0 {vddl}  400n 1n 1n  399n  800n)
vcode2  code2  gnd  pulse(0 {vddl}  800n 1n 1n  799n  1.6u)
vcode3  code3  gnd  pulse(0 {vddl}  1.6u 1n 1n 1.599u 3.2u)
vcode4  code4  gnd  pulse(0 {vddl}  3.2u 1n 1n 3.199u 6.4u)
ven     en     gnd  pwl(0 {vddl}  6.4u {vddl}  6.401u 0)

* ---------------------------------------------------------------------------
* Loads: the two adaptive-bias cells that the outputs feed
* ---------------------------------------------------------------------------
vmeas1  idac1  top1  0
xbias1  top1  vb1p  vb1n  vcc  gnd  adaptive_bias
vmeas2  idac2  top2  0
xbias2  top2  vb2p  vb2n  vcc  gnd  adaptive_bias

* ---------------------------------------------------------------------------
* Reference resistor, 12 rppd units of 250 ohm in series
* ---------------------------------------------------------------------------
xrr1    vcc    ref1   gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr2    ref1   ref2   gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr3    ref2   ref3   gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr4    ref3   ref4   gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr5    ref4   ref5   gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr6    ref5   ref6   gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr7    ref6   ref7   gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr8    ref7   ref8   gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr9    ref8   ref9   gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr10   ref9   ref10  gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr11   ref10  ref11  gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr12   ref11  ref12  gnd  rppd  w=2e-6 l=1.665e-6 m=1 b=0
vmeas3  ref12  irefcopy  0

.control
set num_threads=1
save i(vmeas1) i(vmeas2) i(vmeas3) v(idac1) v(idac2) v(vcc)
* A 5 ns step limit gives the same currents, ranges and copy error at
* typical as the 1 ns that the print step alone would set, in half the time
* (DNL 0.00042 LSB either way); every code step places its own time points
* and each code is read 195 ns after its step.
tran 1n 6.8u 0 5n

* ---------------------------------------------------------------------------
* Sample every code 5 ns before it changes
* ---------------------------------------------------------------------------
* The run is resampled on a 1 ns grid, so index n falls at n ns.
linearize i(vmeas1) i(vmeas2) i(vmeas3) v(idac1) v(idac2) v(vcc)
let points = length(time)
if points < 6801
  echo error: only $&points points after linearize so the figures are withheld
else
  let current1 = vector(32)
  let current2 = vector(32)
  let headroom = vector(32)
  let code = 0
  while code < 32
    let index = 200 * code + 195
    let current1[code] = i(vmeas1)[index]
    let current2[code] = i(vmeas2)[index]
    let headroom[code] = v(vcc)[index] - v(idac1)[index]
    if v(idac2)[index] > v(idac1)[index]
      let headroom[code] = v(vcc)[index] - v(idac2)[index]
    end
    let code = code + 1
  end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
  let i1_nom_ua = current1[15] * 1e6
  let i2_nom_ua = current2[15] * 1e6

  let ratio = 100 * (current2 / current1 - 1)
  let ratio_worst = vecmax(abs(ratio))
  let ratio_err_pct = ratio_worst
  if vecmax(ratio) < ratio_worst
    let ratio_err_pct = -ratio_worst
  end
  let ratio_err_pct = floor(ratio_err_pct * 1e4 + 0.5) / 1e4

  let lsb1 = (current1[31] - current1[0]) / 31
  let lsb2 = (current2[31] - current2[0]) / 31
  let dnl1 = (current1[1,31] - current1[0,30]) / lsb1 - 1
  let dnl2 = (current2[1,31] - current2[0,30]) / lsb2 - 1
  let dnl_lsb = vecmax(abs(dnl1))
  if vecmax(abs(dnl2)) > dnl_lsb
    let dnl_lsb = vecmax(abs(dnl2))
  end

  let range_lo = current1[0] / current1[15]
  let range_hi = current1[31] / current1[15]
  let copy_err_pct = 100 * (i(vmeas3)[3195] / 100u - 1)
  let compliance_v = vecmin(headroom)
  let i_off_ua = 1e6 * abs(i(vmeas1)[6795])
  if abs(i(vmeas2)[6795]) > abs(i(vmeas1)[6795])
    let i_off_ua = 1e6 * abs(i(vmeas2)[6795])
  end

  echo i1_nom_ua = $&i1_nom_ua
  echo i2_nom_ua = $&i2_nom_ua
  echo ratio_err_pct = $&ratio_err_pct
  echo dnl_lsb = $&dnl_lsb
  echo range_lo = $&range_lo
  echo range_hi = $&range_hi
  echo copy_err_pct = $&copy_err_pct
  echo compliance_v = $&compliance_v
  echo i_off_ua = $&i_off_ua
end
rusage time
.endc

.end
