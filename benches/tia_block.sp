Colbond TIA core figures: A, R_IN, C_IN and core poles
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp

* The whole channel biases the core; a unit test current drives IN with no
* photodiode, so R_IN and C_IN are the core's own (with the correction drains).
xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
vdd vdd 0 {vdd}
itest 0 in dc 0 ac 1

.control
foreach iph 0 50u
  alter itest dc = $iph
  ac dec 40 10meg 300g
  let a = v(xdut.xch.tout)/v(in)
  let amag = mag(a)
  let afb = mag(v(xdut.xch.xtia.m_e2)/v(in))
  let zr = real(v(in))
  let vrf = real(v(in) - v(xdut.xch.xtia.m_e2))
  meas ac a_core find amag at=100meg
  meas ac a_fb find afb at=100meg
  meas ac rin_ohm find zr at=100meg
  meas ac rf_ohm find vrf at=10meg
  * C_IN: input admittance less the feedback-resistor branch, at 2 GHz
  let yc = 1/v(in) - (1 - v(xdut.xch.xtia.m_e2)/v(in))/rf_ohm
  let cin = imag(yc)/(2*pi*frequency)
  meas ac cin_f find cin at=2g
  * core poles: the -3 dB point of A, and a two-pole reading of its -135 degree phase
  let adb = db(a)
  let aph = unwrap(ph(a))
  meas ac adb0 find adb at=100meg
  meas ac core_p1 when adb=adb0-3
  meas ac aph0 find aph at=100meg
  let aphr = aph - aph0
  meas ac f135 when aphr=-2.35619449
  let core_p2 = f135/tan(2.35619449 - atan(f135/core_p1))
  let cin_ff = cin_f*1e15
  let core_p1_ghz = core_p1/1e9
  let core_p2_ghz = core_p2/1e9
  echo "# DC photocurrent $iph"
  print a_core a_fb rin_ohm rf_ohm cin_ff core_p1_ghz core_p2_ghz
  destroy all
end
.endc
.end
