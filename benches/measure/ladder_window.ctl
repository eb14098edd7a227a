* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's dc command as a netlist .dc line and the run fails.
.control
set noaskquit
unset ladder_fault

* DECK
* vforce drives every comparator node, vmck carries copy k's current into its node and vmsk
* the current of level k's sink out of it, and ctl in V reads as Iin in uA.
let lad_vdd = 1e99
let lad_vdd = @vdd[dc]
let lad_f0 = 1e99
let lad_f0 = @vforce[dc]
let lad_ctl0 = 1e99
let lad_ctl0 = @vctl[dc]
if lad_vdd gt 0 and lad_vdd lt 10 and abs(lad_f0) lt 1e30 and abs(lad_ctl0) lt 1e30
else
  echo "Error: ladder_window.ctl: the source vdd, vforce or vctl is missing"
  quit 1
end
let lad_half = lad_vdd / 2
set lad_half = "$&lad_half"
let lad_iref = 1e99
let lad_iref = @iref[dc]
if lad_iref gt 0 and lad_iref lt 1e-3
else
  echo "Error: ladder_window.ctl: the source iref is missing or not positive"
  quit 1
end
set lad_iref = "$&lad_iref"

* LEVEL SWEEPS
* Iin = k uA, so that copy k and level k's sink both carry the level's own current, and every
* node swept 0 .. VDD in 5 mV steps. The trip is the node voltage at which Dk rises through
* VDD/2. The window runs from the highest node voltage below the trip at which the sink's
* current leaves 0.5 % of its value at the trip up to the lowest one above it at which the
* copy's current does.
set lad_wlo = ( )
set lad_whi = ( )
set lad_wtrip = ( )
set lad_wcerr = ( )
set lad_wserr = ( )
set lad_wm = ( )
let lad_n0 = floor(lad_vdd / 0.005 + 0.5) + 1
set lad_n0 = "$&lad_n0"
foreach k 1 2 3 4 5 6 7 8
  alter vctl dc = $k
  dc vforce 0 $&lad_vdd 0.005
  let lad_n = 0
  let lad_n = length(v(force))
  let lad_trip = -1
  meas dc lad_trip when v(d{$k})=$lad_half rise=1
  let lad_ic = 1e99
  let lad_is = 1e99
  if lad_trip gt 0
    meas dc lad_ic find i(vmc{$k}) at=$&lad_trip
    meas dc lad_is find i(vms{$k}) at=$&lad_trip
  end
  let lad_ok = lad_n eq $lad_n0 and lad_trip gt 0 and abs(lad_ic) gt 1e-9 and abs(lad_ic) lt 1 and abs(lad_is) gt 1e-9 and abs(lad_is) lt 1
  let lad_lo = -1
  let lad_hi = -1
  if lad_ok
    let lad_es = abs(i(vms{$k}) / lad_is - 1)
    let lad_ec = abs(i(vmc{$k}) / lad_ic - 1)
    meas dc lad_lo when lad_es=0.005 cross=LAST from=0 to=$&lad_trip
    meas dc lad_hi when lad_ec=0.005 cross=1 from=$&lad_trip to=$&lad_vdd
  end
  if lad_ok and lad_lo gt 0 and lad_lo lt lad_trip and lad_hi gt lad_trip
    let lad_cerr = 100 * (lad_ic / ($k * 1e-6) - 1)
    let lad_serr = 100 * (lad_is / ($k * $lad_iref) - 1)
    let lad_m = lad_trip - lad_lo
    if lad_hi - lad_trip lt lad_m
      let lad_m = lad_hi - lad_trip
    end
    set lad_wlo = ( $lad_wlo "$&lad_lo" )
    set lad_whi = ( $lad_whi "$&lad_hi" )
    set lad_wtrip = ( $lad_wtrip "$&lad_trip" )
    set lad_wcerr = ( $lad_wcerr "$&lad_cerr" )
    set lad_wserr = ( $lad_wserr "$&lad_serr" )
    set lad_wm = ( $lad_wm "$&lad_m" )
  else
    echo "Error: ladder_window.ctl: level $k: no trip, no window edge or no current (sweep not converged, or vmc$k, vms$k, d$k missing)"
    set ladder_fault
  end
end
if $?ladder_fault
  echo "Error: ladder_window.ctl: no figure printed"
  quit 1
end

* FIGURES
* the least margin of the trip inside its window, and the first level that has it
let lad_least = 1e99
let lad_least_k = 0
foreach k 1 2 3 4 5 6 7 8
  echo "level{$k}_window_lo_v = $lad_wlo[$k]"
  echo "level{$k}_window_hi_v = $lad_whi[$k]"
  echo "level{$k}_trip_v = $lad_wtrip[$k]"
  echo "level{$k}_copy_err_pct = $lad_wcerr[$k]"
  echo "level{$k}_sink_err_pct = $lad_wserr[$k]"
  echo "level{$k}_margin_v = $lad_wm[$k]"
  if $lad_wm[$k] lt lad_least
    let lad_least = $lad_wm[$k]
    let lad_least_k = $k
  end
end
echo "window_margin_min_v = $&lad_least"
echo "window_margin_min_level = $&lad_least_k"
.endc
