comparator decision testbench
* ---------------------------------------------------------------------------
* comparator.sp  comparator decision testbench
* ---------------------------------------------------------------------------

.include ../build/xschem/comparator.spice

.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies and device under test
* ---------------------------------------------------------------------------
vvcc   vcc   0  {vdd}
vvddl  vddl  0  {vddl}

xcmp vsense vref cmp_clk cmp vcc vddl 0 comparator

* ---------------------------------------------------------------------------
* Source impedances
* ---------------------------------------------------------------------------
* sense resistor, 4 units in parallel
xrs1   vcc   vsense  0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrs2   vcc   vsense  0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrs3   vcc   vsense  0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrs4   vcc   vsense  0  rppd  w=2e-6 l=1.665e-6 m=1 b=0

* reference resistor, 12 units in series
xrr1   vcc   ref1    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr2   ref1  ref2    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr3   ref2  ref3    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr4   ref3  ref4    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr5   ref4  ref5    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr6   ref5  ref6    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr7   ref6  ref7    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr8   ref7  ref8    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr9   ref8  ref9    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr10  ref9  ref10   0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr11  ref10 ref11   0  rppd  w=2e-6 l=1.665e-6 m=1 b=0
xrr12  ref11 vref    0  rppd  w=2e-6 l=1.665e-6 m=1 b=0

* ---------------------------------------------------------------------------
* Replica and reference currents
* ---------------------------------------------------------------------------
isense  vsense  0  dc 4.8m
iref    vref    0  dc 100u

* The trim adds v(sign) times v(ktrim) to the replica current. ktrim is set
* after the operating point to 1 mV over the measured sense resistance, so
* sign -1 gives vsense - vref = +1 mV and sign +1 gives -1 mV at every corner.
btrim   vsense  0  i=v(sign)*v(ktrim)
vktrim  ktrim   0  dc 0
vsign   sign    0  pwl(0 -1  200n -1  201n 1  500n 1  501n -1  800n -1  801n 1)

* ---------------------------------------------------------------------------
* Clock and strobe
* ---------------------------------------------------------------------------
* The strobe is launched 0.2 ns after the clock edge that starts its cycle,
* and the result is read at the clock edge that ends it.
vclk    clk      0  pulse(0 {vddl} 25n 100p 100p 24.9n 50n)
vstb    strobe   0  pwl(0 0  125.2n 0  125.3n {vddl}  175.2n {vddl}  175.3n 0
+                           425.2n 0  425.3n {vddl}  475.2n {vddl}  475.3n 0
+                           725.2n 0  725.3n {vddl}  775.2n {vddl}  775.3n 0)
rstb    strobe   cmp_clk  100

* logic input on cmp
cload   cmp      0  10f

* ---------------------------------------------------------------------------
* Observers
* ---------------------------------------------------------------------------
bstbn   stbn   0  v=v(cmp_clk)/v(vddl)
bcmpn   cmpn   0  v=v(cmp)/v(vddl)
bokpos  okpos  0  v=v(cmp) < 0.5*v(vddl) ? 1 : 0
bokneg  okneg  0  v=v(cmp) > 0.5*v(vddl) ? 1 : 0
bdiff   dmv    0  v=1e3*(v(xcmp.in_s)-v(vref))
bsplit  split  0  v=abs(v(xcmp.o_s)-v(xcmp.o_r))/v(vcc)

.control
set num_threads=1

* balance the inputs
op
let rsense = (v(vcc)-v(vsense))/4.8m
let ibal   = 4.8m+(v(vsense)-v(vref))/rsense
let kset   = 1m/rsense
alter isense dc = ibal
alter vktrim dc = kset

* A 200 ps step limit gives the same decision time (1.5585 against 1.5583 ns)
* and kickback (0.0800 against 0.0799 mV) at typical as the 20 ps that the
* print step alone would set, in a tenth of the time; the 100 ps clock and
* strobe edges still place their own time points.
tran 20p 1000n 0 200p

* input difference before each strobe
meas tran dv_neg_mv  find v(dmv) at=425n
meas tran dv_pos_mv  find v(dmv) at=725n

* result at the closing clock edge and after a reset with the other input
meas tran ok_neg_read  find v(okneg) at=475n
meas tran ok_neg_hold  find v(okneg) at=720n
meas tran ok_pos_read  find v(okpos) at=775n
meas tran ok_pos_hold  find v(okpos) at=995n

* strobe to cmp
meas tran td_neg  trig v(stbn) val=0.5 rise=2  targ v(cmpn) val=0.5 rise=1 td=425n
meas tran td_pos  trig v(stbn) val=0.5 rise=3  targ v(cmpn) val=0.5 fall=1 td=725n

* kickback left at the decision
meas tran k0_neg  find v(dmv) when v(stbn)=0.5 rise=2
meas tran k1_neg  find v(dmv) when v(split)=0.5 rise=1 td=425n
meas tran k0_pos  find v(dmv) when v(stbn)=0.5 rise=3
meas tran k1_pos  find v(dmv) when v(split)=0.5 rise=1 td=725n

let correct_pos = ok_pos_read*ok_pos_hold
let correct_neg = ok_neg_read*ok_neg_hold
print correct_pos correct_neg

let t_decide_ns = 1e9*max(td_neg, td_pos)
print t_decide_ns

let kick_mv = max(abs(k1_neg-k0_neg), abs(k1_pos-k0_pos))
print kick_mv
rusage time
.endc

.end
