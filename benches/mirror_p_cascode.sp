mirror_p_cascode bench: ratio error, unit error and output resistance of the p cascode mirror
* Measures the wide-swing cascode mirror of sg13_hv_pmos units, ratio {1 1 2 4}: diode 1 unit,
* out1 1 unit, out2 2 units, out3 4 units, at a unit current of 1 uA, every output held at VDD/2.
* The measurement is benches/measure/mirror.ctl; it prints, all three or none:
*   ratio_err_pct  largest |Iout / (ratio x Iin) - 1| over the outputs, in %
*   unit_err_pct   signed error of out1, the ratio-1 output, in %
*   rout_mohm      dVout / dIout of out1 over VDD/2 +- 0.1 V, in Mohm
* Rows served (signoff/mirrors.limits.toml):
*   p_cascode_ratio  mirror_p_cascode.ratio_err_pct  max 0.5 %
*   p_cascode_mc     mirror_p_cascode.unit_err_pct   sigma max 1.5 % over 40 samples
*   p_cascode_rout   mirror_p_cascode.rout_mohm      min 1000 Mohm (stretch)
* signoff supplies .param vdd, the models, the temperature (37 C), the seed and the cell netlist.
*
* Cell: mirror_p_cascode vdd iin ibias out1 out2 out3
* iin sources Iin = 1 uA into a sink to ground; ibias gives 1 uA to a sink to ground (the
* cascode bias); each outN sources ratio x 1 uA into its source voutN, which holds it at VDD/2.

xdut vdd iin ibias out1 out2 out3 mirror_p_cascode

vdd vdd 0 {vdd}
iin iin 0 1u
ibias ibias 0 1u
vout1 out1 0 {vdd/2}
vout2 out2 0 {vdd/2}
vout3 out3 0 {vdd/2}

* what the measurement needs to know: the outputs source current, three of them, units 1 : 1 2 4
.csparam out_sinks = 0
.csparam n_out = 3
.csparam ratio_in = 1
.csparam ratio_out1 = 1
.csparam ratio_out2 = 2
.csparam ratio_out3 = 4

.include benches/measure/mirror.ctl

.end
