mirror_window_styles: output window of out1 of the basic and Wilson mirror cells

* corner, replaced by benches/rerun.sh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.include build/views/mirror_n_basic.spice
.include build/views/mirror_p_basic.spice
.include build/views/mirror_n_wilson.spice
.include build/views/mirror_p_wilson.spice
.param vdd=3.3

vdd vdd 0 {vdd}

* N BASIC
xnb 0 iin_nb out1_nb out2_nb out3_nb mirror_n_basic
iin_nb vdd iin_nb 1u
vout1_nb out1_nb 0 {vdd/2}
vout2_nb out2_nb 0 {vdd/2}
vout3_nb out3_nb 0 {vdd/2}

* P BASIC
xpb vdd iin_pb out1_pb out2_pb out3_pb mirror_p_basic
iin_pb iin_pb 0 1u
vout1_pb out1_pb 0 {vdd/2}
vout2_pb out2_pb 0 {vdd/2}
vout3_pb out3_pb 0 {vdd/2}

* N WILSON
xnw 0 iin_nw out1_nw out2_nw out3_nw mirror_n_wilson
iin_nw vdd iin_nw 1u
vout1_nw out1_nw 0 {vdd/2}
vout2_nw out2_nw 0 {vdd/2}
vout3_nw out3_nw 0 {vdd/2}

* P WILSON
xpw vdd iin_pw out1_pw out2_pw out3_pw mirror_p_wilson
iin_pw iin_pw 0 1u
vout1_pw out1_pw 0 {vdd/2}
vout2_pw out2_pw 0 {vdd/2}
vout3_pw out3_pw 0 {vdd/2}

* The device names are those of the xschem netlists of build/views/mirror_*_core.sch as drawn
* on 2026-12-24. XM16 is out1's unit (in the Wilson the diode on p), XM26 out1's upper device,
* XM13 an out2 unit on x2 and XM23 its upper device. The deck misses if a Vds shows that these
* names mean something else.
.control
option reltol=1e-6
set cells = ( nb pb nw pw )
set names = ( n_basic p_basic n_wilson p_wilson )
set kinds = ( nmos pmos nmos pmos )
set signs = ( 1 -1 1 -1 )
set wilsons = ( 0 0 1 1 )
let step = 1m
let tol = 0.005

* Misses set the variable failed, because a vector made in one analysis's plot is gone after
* the next dc, and variables are not.
foreach tag 30 33
  let vdd_set = $tag / 10
  alterparam vdd = $&vdd_set
  reset
  set vtop = "$&vdd_set"

  * OPERATING POINT AT VDD/2
  op
  set ci = 1
  foreach c $cells
    set name = $names[$ci]
    set kind = $kinds[$ci]
    let sg = $signs[$ci]
    let wil = $wilsons[$ci]
    let rail = 0
    if sg lt 0
      let rail = v(vdd)
    end
    let vds_u = 1e99
    let vds_u = @n.x{$c}.x1.xm16.nsg13_hv_{$kind}[vds]
    let h_iin = sg * (v(iin_$c) - rail)
    let h_out1 = sg * (v(out1_$c) - rail)
    let i1 = -sg * i(vout1_$c)
    if wil eq 0
      let want = h_out1
    else
      let want = sg * (v(x{$c}.x1.p) - rail)
    end
    if abs(vds_u - want) lt 1m
      let unit_vgs_v = @n.x{$c}.x1.xm16.nsg13_hv_{$kind}[vgs]
      let unit_vds_v = vds_u
      let unit_vdsat_v = @n.x{$c}.x1.xm16.nsg13_hv_{$kind}[vdss]
      let unit_vov_v = @n.x{$c}.x1.xm16.nsg13_hv_{$kind}[vgt]
      let i1_ua = i1 * 1e6
      echo "{$name}_iin_v_vdd$tag = $&h_iin"
      echo "{$name}_i1_ua_vdd$tag = $&i1_ua"
      echo "{$name}_unit_vgs_v_vdd$tag = $&unit_vgs_v"
      echo "{$name}_unit_vds_v_vdd$tag = $&unit_vds_v"
      echo "{$name}_unit_vdsat_v_vdd$tag = $&unit_vdsat_v"
      echo "{$name}_unit_vov_v_vdd$tag = $&unit_vov_v"
    else
      echo "MISS {$name}_unit_vds_v_vdd$tag: XM16 is not out1's unit in this netlist"
      set failed
    end
    if wil gt 0
      let h_p = sg * (v(x{$c}.x1.p) - rail)
      let h_q = sg * (v(x{$c}.x1.q) - rail)
      let h_x2 = sg * (v(x{$c}.x1.x2) - rail)
      let vds_w = 1e99
      let vds_w = @n.x{$c}.x1.xm26.nsg13_hv_{$kind}[vds]
      let vds_w2 = 1e99
      let vds_w2 = @n.x{$c}.x1.xm23.nsg13_hv_{$kind}[vds]
      if abs(vds_w - (h_out1 - h_p)) lt 1m and abs(vds_w2 - (sg * (v(out2_$c) - rail) - h_x2)) lt 1m
        let upper_vgs_v = @n.x{$c}.x1.xm26.nsg13_hv_{$kind}[vgs]
        let upper_vds_v = vds_w
        let upper_vdsat_v = @n.x{$c}.x1.xm26.nsg13_hv_{$kind}[vdss]
        let upper_vov_v = @n.x{$c}.x1.xm26.nsg13_hv_{$kind}[vgt]
        let upper2_vds_v = vds_w2
        let upper2_vdsat_v = @n.x{$c}.x1.xm23.nsg13_hv_{$kind}[vdss]
        echo "{$name}_p_v_vdd$tag = $&h_p"
        echo "{$name}_q_v_vdd$tag = $&h_q"
        echo "{$name}_x_out2_v_vdd$tag = $&h_x2"
        echo "{$name}_upper_vgs_v_vdd$tag = $&upper_vgs_v"
        echo "{$name}_upper_vds_v_vdd$tag = $&upper_vds_v"
        echo "{$name}_upper_vdsat_v_vdd$tag = $&upper_vdsat_v"
        echo "{$name}_upper_vov_v_vdd$tag = $&upper_vov_v"
        echo "{$name}_upper2_vds_v_vdd$tag = $&upper2_vds_v"
        echo "{$name}_upper2_vdsat_v_vdd$tag = $&upper2_vdsat_v"
      else
        echo "MISS {$name}_upper_vds_v_vdd$tag: XM26 / XM23 are not the upper devices of out1 / out2"
        set failed
      end
    end
    let next = $ci + 1
    set ci = "$&next"
  end

  * WINDOWS
  * Sweep one output over 0 .. VDD with the others at VDD/2. The edge is where the output's
  * current leaves tol of its value at VDD/2, walking out from VDD/2 on each side. An edge on
  * the rail side must exist. On the far side the window reaches the far rail when no point
  * leaves tol, and the deck prints that rail as the edge with the largest deviation there.
  set ci = 1
  foreach c $cells
    foreach o 1 2
      set name = $names[$ci]
      set wilson = $wilsons[$ci]
      set sign = $signs[$ci]
      if $o eq 1 or $wilson eq 1
        dc vout{$o}_$c 0 $vtop $&step
        let sg = $sign
        let vdd_v = $tag / 10
        let imid = floor(vdd_v / 2 / step + 0.5)
        let vs = 1e99
        let vs = v(out{$o}_$c)
        let io = -sg * i(vout{$o}_$c)
        let vin = v(iin_$c)
        let last = length(vs) - 1
        if length(vs) gt imid and abs(vs[imid] - vdd_v / 2) lt 1u and abs(vs[0]) lt 1u and abs(vs[last] - vdd_v) lt 1u
          let err = abs(io / io[imid] - 1)
          let lo_err_pct = vecmax(err[0,imid]) * 100
          let hi_err_pct = vecmax(err[imid,last]) * 100

          * lower edge
          let k = imid
          let elo = -1
          while k gt 0 and elo lt 0
            let k = k - 1
            if err[k] gt tol
              let elo = k
            end
          end
          let vmin = 0
          if elo ge 0
            let frac = (tol - err[elo + 1]) / (err[elo] - err[elo + 1])
            let vmin = vs[elo + 1] + (vs[elo] - vs[elo + 1]) * frac
          end

          * upper edge
          let k = imid
          let ehi = -1
          while k lt last and ehi lt 0
            let k = k + 1
            if err[k] gt tol
              let ehi = k
            end
          end
          let vmax = vdd_v
          if ehi ge 0
            let frac = (tol - err[ehi - 1]) / (err[ehi] - err[ehi - 1])
            let vmax = vs[ehi - 1] + (vs[ehi] - vs[ehi - 1]) * frac
          end

          let iin_edge_v = 1e99
          if sg gt 0
            if elo lt 0
              echo "MISS {$name}_out{$o}_vmin_v_vdd$tag: out$o holds its current down to 0 V: no edge found (not believable)"
              set failed
            else
              echo "{$name}_out{$o}_vmin_v_vdd$tag = $&vmin"
              echo "{$name}_out{$o}_vmax_v_vdd$tag = $&vmax"
              echo "{$name}_out{$o}_above_err_pct_vdd$tag = $&hi_err_pct"
              let iin_edge_v = vin[elo + 1]
            end
          else
            if ehi lt 0
              echo "MISS {$name}_out{$o}_vmax_v_vdd$tag: out$o holds its current up to VDD: no edge found (not believable)"
              set failed
            else
              echo "{$name}_out{$o}_vmin_v_vdd$tag = $&vmin"
              echo "{$name}_out{$o}_vmax_v_vdd$tag = $&vmax"
              echo "{$name}_out{$o}_below_err_pct_vdd$tag = $&lo_err_pct"
              let iin_edge_v = vdd_v - vin[ehi - 1]
            end
          end

          * The ideal iin source follows the Wilson's input node past the far rail. Print iin
          * from the cell's rail at the last swept point inside the window, and the out1
          * voltage that puts iin on the far rail.
          if $wilson eq 1 and $o eq 1 and iin_edge_v lt 1e30
            echo "{$name}_iin_edge_v_vdd$tag = $&iin_edge_v"
            let k = imid
            let cross = -1
            if sg gt 0
              while k gt 0 and cross lt 0
                let k = k - 1
                if vin[k] gt vdd_v
                  let cross = k
                end
              end
              if cross ge 0
                let frac = (vdd_v - vin[cross + 1]) / (vin[cross] - vin[cross + 1])
                let vrail = vs[cross + 1] + (vs[cross] - vs[cross + 1]) * frac
              end
            else
              while k lt last and cross lt 0
                let k = k + 1
                if vin[k] lt 0
                  let cross = k
                end
              end
              if cross ge 0
                let frac = (0 - vin[cross - 1]) / (vin[cross] - vin[cross - 1])
                let vrail = vs[cross - 1] + (vs[cross] - vs[cross - 1]) * frac
              end
            end
            if cross lt 0
              echo "MISS {$name}_out1_iin_rail_v_vdd$tag: iin stays within the rails over the whole sweep (not believable)"
              set failed
            else
              echo "{$name}_out1_iin_rail_v_vdd$tag = $&vrail"
            end
          end
        else
          echo "MISS {$name}_out{$o}_window_vdd$tag: the sweep of out$o did not run over 0 .. VDD"
          set failed
        end
      end
    end
    let next = $ci + 1
    set ci = "$&next"
  end
end

if $?failed
  echo "Error: mirror_window_styles: figures not measured"
  set noaskquit
  quit 1
end
.endc

.end
