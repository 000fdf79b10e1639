v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* eupslew_csa_tb.sch  integration testbench of the amplifier
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {supply and reference} -20 -360 0 0 0.3 0.3 {}
T {bias level, clock and reset} 220 -360 0 0 0.3 0.3 {}
T {sensor} 580 -460 0 0 0.3 0.3 {}
T {ADC load} 1160 -460 0 0 0.3 0.3 {}
N 0 -290 0 -190 {lab=vdd}
N 120 -290 120 -270 {lab=vdd}
N 120 -210 120 -190 {lab=iref}
N 240 -230 240 -190 {lab=vcm_src}
N 360 -230 360 -190 {lab=clk_src}
N 480 -230 480 -190 {lab=rstn_src}
N 600 -230 600 -190 {lab=exc_src}
N 600 -320 600 -290 {lab=exc}
N 600 -400 600 -380 {lab=in}
N 720 -400 720 -380 {lab=in}
N 840 -380 880 -380 {lab=in}
N 840 -340 880 -340 {lab=vcm}
N 840 -300 880 -300 {lab=iref}
N 840 -260 880 -260 {lab=clk}
N 840 -220 880 -220 {lab=rst_n}
N 840 -200 880 -200 {lab=pd}
N 1000 -480 1000 -440 {lab=vdd}
N 1000 -160 1000 -140 {lab=GND}
N 1120 -340 1240 -340 {lab=out}
N 1120 -260 1320 -260 {lab=phi_int}
C {eupslew_csa.sym} 1000 -300 0 0 {name=xcsa}
C {vsource.sym} 0 -160 0 0 {name=vsup value=1.2 savecurrent=false}
C {isource.sym} 120 -240 0 0 {name=iiref value=1u}
C {vsource.sym} 240 -160 0 0 {name=vvcm value=0.75 savecurrent=false}
C {res.sym} 240 -260 0 0 {name=rvcm value=1k m=1}
C {vsource.sym} 360 -160 0 0 {name=vclk value="pulse(1.2 0 1u 2n 2n 1.998u 4u)" savecurrent=false}
C {res.sym} 360 -260 0 0 {name=rclk value=100 m=1}
C {vsource.sym} 480 -160 0 0 {name=vrstn value=1.2 savecurrent=false}
C {res.sym} 480 -260 0 0 {name=rrstn value=1k m=1}
C {vsource.sym} 720 -160 0 0 {name=vpd value=0 savecurrent=false}
C {vsource.sym} 600 -160 0 0 {name=vexc value="pulse(0 0.2 1.05u 2n 2n 2.948u 4u)" savecurrent=false}
C {res.sym} 600 -260 0 0 {name=rexc value=100 m=1}
C {capa.sym} 600 -350 0 0 {name=csens value=2p m=1}
C {capa.sym} 720 -350 0 0 {name=cpar value=1p m=1}
C {capa.sym} 1240 -310 0 0 {name=cload value=10p m=1}
C {capa.sym} 1320 -230 0 0 {name=cadc value=100f m=1}
C {gnd.sym} 0 -130 0 0 {name=l1 lab=GND}
C {gnd.sym} 240 -130 0 0 {name=l2 lab=GND}
C {gnd.sym} 360 -130 0 0 {name=l3 lab=GND}
C {gnd.sym} 480 -130 0 0 {name=l4 lab=GND}
C {gnd.sym} 600 -130 0 0 {name=l5 lab=GND}
C {gnd.sym} 720 -320 0 0 {name=l6 lab=GND}
C {gnd.sym} 720 -130 0 0 {name=l10 lab=GND}
C {gnd.sym} 1000 -140 0 0 {name=l7 lab=GND}
C {gnd.sym} 1240 -280 0 0 {name=l8 lab=GND}
C {gnd.sym} 1320 -200 0 0 {name=l9 lab=GND}
C {lab_pin.sym} 0 -290 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 120 -290 0 1 {name=p2 lab=vdd}
C {lab_pin.sym} 120 -190 0 1 {name=p3 lab=iref}
C {lab_pin.sym} 240 -290 0 0 {name=p4 lab=vcm}
C {lab_pin.sym} 360 -290 0 0 {name=p5 lab=clk}
C {lab_pin.sym} 480 -290 0 0 {name=p6 lab=rst_n}
C {lab_pin.sym} 600 -400 0 0 {name=p7 lab=in}
C {lab_pin.sym} 720 -400 0 1 {name=p8 lab=in}
C {lab_pin.sym} 840 -380 0 0 {name=p9 lab=in}
C {lab_pin.sym} 840 -340 0 0 {name=p10 lab=vcm}
C {lab_pin.sym} 840 -300 0 0 {name=p11 lab=iref}
C {lab_pin.sym} 840 -260 0 0 {name=p12 lab=clk}
C {lab_pin.sym} 840 -220 0 0 {name=p13 lab=rst_n}
C {lab_pin.sym} 1000 -480 0 0 {name=p14 lab=vdd}
C {lab_pin.sym} 1240 -340 0 1 {name=p15 lab=out}
C {lab_pin.sym} 1320 -260 0 1 {name=p16 lab=phi_int}
C {lab_pin.sym} 600 -290 0 1 {name=p17 lab=exc}
C {lab_pin.sym} 720 -190 0 1 {name=p18 lab=pd}
C {lab_pin.sym} 840 -200 0 0 {name=p19 lab=pd}
C {code_shown.sym} 0 -760 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.include $::PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include [file normalize [file dirname [xschem get schname]]/../cells/eupslew_csa.spice]
"}
C {code_shown.sym} 620 -760 0 0 {name=NGSPICE only_toplevel=true
value="
.temp 27
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-15 gmin=1e-13 itl1=1000
.control
tran 1n 2u
meas tran reset_v  avg v(out) from=0.90u to=0.99u
meas tran before_v avg v(out) from=1.00u to=1.05u
meas tran after_v  avg v(out) from=1.95u to=2.00u
let step_mv = 1e3 * (before_v - after_v)
echo reset_v = $&reset_v
echo step_mv = $&step_mv
.endc
"}
