Colbond channel small-signal response
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
ipd 0 pd dc 0 ac 1

.control
set vint = xdut.xch.xloop.vint
set wr_singlescale
set wr_vecnames
ac dec 50 10k 30g
let zt = v(outp) - v(outn)
wrdata ac.txt zt

* GAIN STEP
* Both gains at 100 MHz, whichever the sweep ran in; the pin is put back for
* the operating-point check.
let pin = @vlowgain[dc]
let supply = @vdd[dc]
set pin_level = $&pin
set supply_level = $&supply
alter @vlowgain[dc] = 0
ac lin 1 100meg 100meg
let zt_high_dbohm = db(v(outp) - v(outn))
print zt_high_dbohm
set zt_high = $&zt_high_dbohm
alter @vlowgain[dc] = $supply_level
ac lin 1 100meg 100meg
let zt_low_dbohm = db(v(outp) - v(outn))
alter @vlowgain[dc] = $pin_level
let gain_step_db = $zt_high - zt_low_dbohm
print zt_low_dbohm gain_step_db
.endc
.include op_check.sp
.end
