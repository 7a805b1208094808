* ---------------------------------------------------------------------------
* code.inc  the trim code set through one source
* ---------------------------------------------------------------------------
* A deck that includes this file defines the parameter vddl. trim.inc then
* finds the code.

* vtrim holds the trim code, 0 to 31, and each bit follows it at the logic
* level: bit k of code c is floor(c / 2^k) less twice floor(c / 2^(k+1)),
* with half a code added so that a code set as a value a hair under its
* integer still reads whole.
.func trim_bit(c, w) = floor((c + 0.5) / w) - 2 * floor((c + 0.5) / (2 * w))
vtrim trim  0 0
bc4   code4 0 v = {vddl} * trim_bit(v(trim), 16)
bc3   code3 0 v = {vddl} * trim_bit(v(trim), 8)
bc2   code2 0 v = {vddl} * trim_bit(v(trim), 4)
bc1   code1 0 v = {vddl} * trim_bit(v(trim), 2)
bc0   code0 0 v = {vddl} * trim_bit(v(trim), 1)
