* ---------------------------------------------------------------------------
* bandpass_core.inc  balanced series-resonant band-pass network
* ---------------------------------------------------------------------------

* Series arms resonant at 60 GHz
lp     inp   midp  0.5n
cp     midp  outp  14.07f
ln     inn   midn  0.5n
cn     midn  outn  14.07f

* Common-mode load seen only by the sum of the output pair
rcmp   outp  cm    50
rcmn   outn  cm    50
rcm    cm    0     20

* DC return for the input pair
rdcp   inp   0     1meg
rdcn   inn   0     1meg
