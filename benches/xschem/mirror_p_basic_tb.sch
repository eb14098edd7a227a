v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_p_basic_tb: ratio error, unit error and output resistance of mirror_p_basic} -500 -260 0 0 0.5 0.5 {}
T {Same circuit as benches/mirror_p_basic.sp. The cell symbol is in build/views (make views), which must be on XSCHEM_LIBRARY_PATH.} -500 -210 0 0 0.3 0.3 {}
C {mirror_p_basic.sym} 500 0 0 0 {name=xdut}
N 350 -40 300 -40 {lab=vdd}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 350 -20 300 -20 {lab=iin}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l2 sig_type=std_logic lab=iin}
N 350 0 300 0 {lab=out1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=out1}
N 350 20 300 20 {lab=out2}
C {devices/lab_pin.sym} 300 20 0 0 {name=l5 sig_type=std_logic lab=out2}
N 350 40 300 40 {lab=out3}
C {devices/lab_pin.sym} 300 40 0 0 {name=l6 sig_type=std_logic lab=out3}
C {devices/vsource.sym} -460 300 0 0 {name=vdd value=\{vdd\} savecurrent=false}
N -460 270 -460 240 {lab=vdd}
C {devices/lab_pin.sym} -460 240 3 0 {name=l7 sig_type=std_logic lab=vdd}
N -460 330 -460 360 {lab=GND}
C {devices/gnd.sym} -460 360 0 0 {name=l8 lab=GND}
C {devices/isource.sym} -330 300 0 0 {name=iin value=1u}
N -330 270 -330 240 {lab=iin}
C {devices/lab_pin.sym} -330 240 3 0 {name=l9 sig_type=std_logic lab=iin}
N -330 330 -330 360 {lab=GND}
C {devices/gnd.sym} -330 360 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -70 300 0 0 {name=vout1 value=\{vdd/2\} savecurrent=false}
N -70 270 -70 240 {lab=out1}
C {devices/lab_pin.sym} -70 240 3 0 {name=l13 sig_type=std_logic lab=out1}
N -70 330 -70 360 {lab=GND}
C {devices/gnd.sym} -70 360 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 60 300 0 0 {name=vout2 value=\{vdd/2\} savecurrent=false}
N 60 270 60 240 {lab=out2}
C {devices/lab_pin.sym} 60 240 3 0 {name=l15 sig_type=std_logic lab=out2}
N 60 330 60 360 {lab=GND}
C {devices/gnd.sym} 60 360 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 190 300 0 0 {name=vout3 value=\{vdd/2\} savecurrent=false}
N 190 270 190 240 {lab=out3}
C {devices/lab_pin.sym} 190 240 3 0 {name=l17 sig_type=std_logic lab=out3}
N 190 330 190 360 {lab=GND}
C {devices/gnd.sym} 190 360 0 0 {name=l18 lab=GND}
C {devices/code_shown.sym} -500 480 0 0 {name=SETUP only_toplevel=true
format="tcleval( @value )"
value="
* for a run from xschem only
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.temp 37
"}
C {devices/code_shown.sym} 100 480 0 0 {name=MEASURE only_toplevel=true
format="tcleval( @value )"
value="
* cell description and measurement
.csparam out_sinks = 0
.csparam n_out = 3
.csparam ratio_in = 1
.csparam ratio_out1 = 1
.csparam ratio_out2 = 2
.csparam ratio_out3 = 4
.include [file normalize [xschem get current_dirname]/../measure/mirror.ctl]
"}
