.subckt leith_rail_boost vdd vss vfb vref nbias gate
.param lref=8 wp=0.42 lp=4 wd=1 ld=2 cc=34 lk=0.5 wt=0.42 lt=2 wa=1 la=0.5 wm=2 lm=0.5 nks=2 lks=1.82 nr=8 nc=4 lsd=1.82 pt= cvb=12 ccu=12 ccf=22 lhalf=16
* pbias
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wp} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb pb nbias vss vss sky130_fd_pr__nfet_01v8 L={lref} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rise detector
xcu vfb uu sky130_fd_pr__cap_mim_m3_1 W={ccu} L={ccu} MF=1
xmsu uu pb vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wp} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbu uu uu vss vss sky130_fd_pr__nfet_01v8 L={ld} W={wd} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*rep nc
xmcu au uu vss vss sky130_fd_pr__nfet_01v8 L={ld} W={wd} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*rep nr
xmlu au pb vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wp} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dip detector: common gate
xmsv vb pb vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wp} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmv1 vb vb vm vss sky130_fd_pr__nfet_01v8 L={ld} W={wd} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmv2 vm vm vss vss sky130_fd_pr__nfet_01v8 L={ld} W={wd} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd vfb ds sky130_fd_pr__cap_mim_m3_1 W={cc} L={cc} MF=1
*rep nc
xmg ad vb ds vss sky130_fd_pr__nfet_01v8 L={ld} W={wd} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 W={cvb} L={cvb} MF=1
xmsd ds nbias vss vss sky130_fd_pr__nfet_01v8 L={lsd} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
*rep nr
xmld ad pb vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wp} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* kick
xmk1 kick au vdd vdd sky130_fd_pr__pfet_01v8 L={lk} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk2 kick ad vdd vdd sky130_fd_pr__pfet_01v8 L={lk} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
*rep nks
xmks kick nbias vss vss sky130_fd_pr__nfet_01v8 L={lks} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* supply edges
xcf f vss sky130_fd_pr__cap_mim_m3_1 W={ccf} L={ccf} MF=1
xmf1 f f vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wp} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf2 f nbias vss vss sky130_fd_pr__nfet_01v8 L={lref} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk3 kick f vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wp} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf3 ff f vdd vdd sky130_fd_pr__pfet_01v8 L={lp} W={wp} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf4 ff nbias vss vss sky130_fd_pr__nfet_01v8 L={lhalf} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk4 kick ff vdd vdd sky130_fd_pr__pfet_01v8 L={lk} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* auxiliary amplifier
xmta atail kick vss vss sky130_fd_pr__nfet_01v8 L={lt} W={wt} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma1 adrain vfb atail vss sky130_fd_pr__nfet_01v8{pt} L={la} W={wa} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2 gate vref atail vss sky130_fd_pr__nfet_01v8{pt} L={la} W={wa} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma3 adrain adrain vdd vdd sky130_fd_pr__pfet_01v8 L={lm} W={wm} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 gate adrain vdd vdd sky130_fd_pr__pfet_01v8 L={lm} W={wm} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
