* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's first analysis as a netlist line and the run fails.
.control
set noaskquit
unset ladder_fault

* DECK
* iref feeds the reference, vms1 carries one unit's current (level 1's sink), vctl sets Iin.
let lad_i0 = 1e99
let lad_i0 = @iref[dc]
let lad_step = 1e99
let lad_step = iref_step_ua * 1e-6
if lad_i0 gt 0 and lad_i0 lt 1e-3
else
  echo "Error: ladder_iref.ctl: the source iref is missing or not positive"
  set ladder_fault
end
if abs(lad_step) gt 0 and abs(lad_step) lt 1e-3
else
  echo "Error: ladder_iref.ctl: iref_step_ua must be a nonzero number: missing or garbled"
  set ladder_fault
end
if $?ladder_fault
  quit 1
end
set lad_i0 = "$&lad_i0"
set lad_step = "$&lad_step"

* The 1 % band of a 20 nA step is 0.2 nA on 1 uA, and reltol 1e-5 keeps the simulator's own
* error near 0.01 nA. At 1e-6 the operating point at ss does not converge.
option reltol=1e-5 abstol=1e-14

* END POINTS
* Iin = 0, every level below its threshold and held by its clamp. The initial and final unit
* currents are operating points at IREF and IREF plus the step, read later from their own plots
* at full precision.
alter vctl dc = 0
op
set lad_op0 = $curplot
let lad_u0 = 1e99
let lad_u0 = i(vms1)
let lad_i1 = $lad_i0 + $lad_step
set lad_i1 = "$&lad_i1"
alter iref dc = $lad_i1
op
set lad_op1 = $curplot
let lad_u1 = 1e99
let lad_u1 = i(vms1)
alter iref dc = $lad_i0
let lad_du = 1e99
let lad_du = {$lad_op1}.lad_u1 - {$lad_op0}.lad_u0
* an if does not read a plot-qualified vector, so the end points are copied here first
let lad_a0 = 1e99
let lad_a0 = abs({$lad_op0}.lad_u0)
let lad_a1 = 1e99
let lad_a1 = abs({$lad_op1}.lad_u1)
if lad_a0 lt 1 and lad_a1 lt 1 and lad_du * $lad_step gt 0
else
  echo "Error: ladder_iref.ctl: the step does not move the unit current in vms1 the way IREF moves (vms1 missing, or no operating point)"
  quit 1
end

* STEP
* at 1 us with a 1 ns edge, 9 us after it
alter @vctl[pwl] = [ 0 0 1 0 ]
let lad_t1 = 1.001e-6
alter @iref[pwl] = [ 0 $lad_i0 1e-6 $lad_i0 $&lad_t1 $lad_i1 ]
tran 1n 10u 0 5n
let lad_tend = 0
let lad_tend = time[length(time) - 1]
if abs(lad_tend - 10e-6) lt 1e-12
else
  echo "Error: ladder_iref.ctl: the step run stopped before its end (no convergence)"
  quit 1
end

* The current before the step must hold its operating point, else that point was not a settled
* one (ngspice falls back on a transient search when its stepping fails).
let lad_e = (i(vms1) - {$lad_op1}.lad_u1) / ({$lad_op1}.lad_u1 - {$lad_op0}.lad_u0)
let lad_pre_hi = 1e99
let lad_pre_lo = -1e99
meas tran lad_pre_hi max lad_e from=0 to=0.99e-6
meas tran lad_pre_lo min lad_e from=0 to=0.99e-6
if abs(lad_pre_hi + 1) lt 0.01 and abs(lad_pre_lo + 1) lt 0.01
else
  echo "Error: ladder_iref.ctl: the unit current moves by more than 1 % of the step before it (an operating point not settled)"
  quit 1
end

* OVERSHOOT AND SETTLING
* Overshoot is the peak past the final value in the step's own sense, 0 when there is none. The
* settling time runs from the step to the last time the current lies 1 % of the step away from
* its final value. A last excursion in the final 2 us means the run did not settle.
let lad_peak = 1e99
meas tran lad_peak max lad_e from=1e-6 to=10e-6
let lad_ov = 100 * lad_peak
if lad_ov lt 0
  let lad_ov = 0
end
let lad_abs = abs(lad_e)
let lad_tl = -1
meas tran lad_tl when lad_abs=0.01 cross=LAST
if abs(lad_peak) lt 1e6 and lad_tl gt 1e-6
else
  echo "Error: ladder_iref.ctl: the unit current's response was not read"
  quit 1
end
if lad_tl gt 8e-6
  echo "Error: ladder_iref.ctl: the unit current does not settle within 1 % of the step before 8 us"
  quit 1
end
let lad_ts = (lad_tl - 1e-6) * 1e6
echo "iref_overshoot_pct = $&lad_ov"
echo "iref_settle_us = $&lad_ts"
option reltol=1e-4 abstol=1e-12
.endc
