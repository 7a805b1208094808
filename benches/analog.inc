* ---------------------------------------------------------------------------
* analog.inc  the analog chain and its trim code, for the benches that drive
*             the code themselves (sp, pout, even_mode, drift, survival)
* ---------------------------------------------------------------------------
* A deck that includes this file defines the parameter vddl. trim.inc then
* finds the code.

.include chain.inc
.include code.inc
