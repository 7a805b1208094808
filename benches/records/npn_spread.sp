npn13G2 collector current spread under the kit's mismatch model
* ---------------------------------------------------------------------------
* npn_spread.sp  one unit and one Nx 8 device, 30 fixed seeds
* ---------------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ_mismatch
.temp 27

* same VBE and VCE for both devices
vbe b 0 0.88
vc1 c1 0 1.2
vc8 c8 0 1.2
xq1 c1 b 0 0 npn13G2 Nx=1
xq8 c8 b 0 0 npn13G2 Nx=8

.control
set num_threads=1
let ic1 = vector(30)
let ic8 = vector(30)
let seed = 0
while seed < 30
  let next = seed + 1
  setseed $&next
  reset
  op
  let ic1[seed] = -i(vc1)
  let ic8[seed] = -i(vc8)
  let seed = seed + 1
end
let mean1 = mean(ic1)
let mean8 = mean(ic8)
let sigma1_pct = 100 * sqrt(mean((ic1 - mean1)^2)) / mean1
let sigma8_pct = 100 * sqrt(mean((ic8 - mean8)^2)) / mean8
let worst1_pct = 100 * vecmax(abs(ic1 / mean1 - 1))
let worst8_pct = 100 * vecmax(abs(ic8 / mean8 - 1))
print sigma1_pct sigma8_pct worst1_pct worst8_pct
.endc

.end
