* OPERATING POINT AGAINST A RAMPED START
* At the cold corners some decks reach their operating point only through
* ngspice's transient fallback, so each run compares that point with the
* state that the same netlist settles to from a supply ramp. The including
* deck names its supply source vdd and sets vint to the integrator node.
* The ramp is put on vdd only here, because a transient function on it
* would also hold the fallback at zero supply. Only the settled state is
* read, so steps of up to 4 ns do; 1 ns steps gave the same figures to five
* digits in twice the time. The ramp's truncation-error tolerance is 1, not
* ngspice's 7, so that the steps shrink where the TIA output turns on near
* 1.7 V of supply, which a 4 ns step can cross with no Newton solution.
.control
op
set op_plot = $curplot
let op_vdiff = v(outp) - v(outn)
let op_vint = v($vint)
let op_vdd = v(vdd)

alter @vdd[dc] = 0
alter @vdd[pwl] = [ 0 0 2e-6 $&op_vdd ]
save outp outn $vint
option trtol=1
tran 4n 4u 0 4n
let ramp = v(outp) - v(outn)
let ramp_int = v($vint)
meas tran ramp_vdiff avg ramp from=3.8u to=4u
meas tran ramp_vint avg ramp_int from=3.8u to=4u

let op_vdiff_mv = {$op_plot}.op_vdiff*1e3
let op_vint_v = {$op_plot}.op_vint
let vdiff_error_mv = abs({$op_plot}.op_vdiff - ramp_vdiff)*1e3
let vint_error_mv = abs({$op_plot}.op_vint - ramp_vint)*1e3
let op_error_mv = vdiff_error_mv
if vint_error_mv > vdiff_error_mv
  let op_error_mv = vint_error_mv
end
print op_vdiff_mv op_vint_v op_error_mv
.endc
