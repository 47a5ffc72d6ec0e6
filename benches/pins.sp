* MODE PINS
* Each pin is held from a 0 to VDD source through 50 ohm; the parameters are
* 0 for low or 1 for high.
.param lowgain=0 hold=0 standby=0
vlowgain lowgain_src 0 {lowgain*vdd}
rlowgain lowgain_src lowgain 50
vhold hold_src 0 {hold*vdd}
rhold hold_src hold 50
vstandby standby_src 0 {standby*vdd}
rstandby standby_src standby 50
