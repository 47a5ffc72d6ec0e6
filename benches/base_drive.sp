Colbond low-gain pair base drive
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
ipd 0 pd dc 0
vdd vdd 0 {vdd}

* PROBES
* The bases of the post amplifier's low-gain pair are cut from their base
* resistors at the 6 ohm probe resistors (xbk2l), which the multipliers below
* open. Each base and its side of the capacitor across the bases then take a
* copy of the resistor's end voltage, so that the devices keep their
* operating point but load the drive with nothing. A 1 A current into the
* resistor's end, on one side at a time, reads the drive: the base resistor
* in series with the stage 1 follower's output. The probe resistor adds its
* 6 ohm in the channel.
ecopyp xdut.xch.xpost.b2lp 0 xdut.xch.xpost.r2lp 0 1
ecopyn xdut.xch.xpost.b2ln 0 xdut.xch.xpost.r2ln 0 1
iinjp 0 xdut.xch.xpost.r2lp dc 0 ac 0
iinjn 0 xdut.xch.xpost.r2ln dc 0 ac 0

.control
set vint = xdut.xch.xloop.vint
alter @n.xdut.xch.xpost.xbk2lp.nr1[m]=1e-6
alter @n.xdut.xch.xpost.xbk2ln.nr1[m]=1e-6

* At 10 MHz the drive is resistive.
alter iinjp acmag=1
ac lin 1 10meg 10meg
let drive = mag(v(xdut.xch.xpost.r2lp))
set drive_p = $&drive
alter iinjp acmag=0
alter iinjn acmag=1
ac lin 1 10meg 10meg
let drive_p_ohm = $drive_p
let drive_n_ohm = mag(v(xdut.xch.xpost.r2ln))
alter iinjn acmag=0
let drive_ohm = drive_p_ohm
if drive_n_ohm > drive_p_ohm
  let drive_ohm = drive_n_ohm
end
print drive_p_ohm drive_n_ohm drive_ohm
.endc
.include op_check.sp
.end
