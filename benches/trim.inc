* ---------------------------------------------------------------------------
* trim.inc  the logic's trim search on operating points
* ---------------------------------------------------------------------------
* Included after analog.inc and before the deck's own control section, by a
* deck whose amplifier is named xdut. It takes the logic's decisions bit 4
* first, each on the operating point at the trial code: a bit stays while
* the replica sense is at or above the reference (the comparator low), as
* sar_cal decides it. It leaves vtrim at the code found and prints
* trim_code; the deck runs its own operating point at that code if it needs
* one.

* Every operating point of this circuit fails its plain Newton attempt and
* goes on to gmin stepping. noopiter skips that attempt, and stepping from a
* factor of 100 in place of 10 takes fewer iterations: the seven operating
* points of an sp run at typical took 4149 in place of 4987, and the run 38 s
* in place of 59 s beside it, with the same code and figures (design notes,
* section 7.8). The calibration and system benches keep the default.
.options gminfactor=100 noopiter

.control
set num_threads=1
set code = 0
foreach bit 16 8 4 2 1
  let next = $code + $bit
  set trial = "$&next"
  alter vtrim dc = $trial
  op
  if v(xdut.vsense) >= v(xdut.vref)
    set code = $trial
  end
end
alter vtrim dc = $code
let trim_code = $code
print trim_code
.endc
