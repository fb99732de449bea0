* antsix bench fixture: bias generator and trim drive

* PTAT/R reference of the chip's bias generator, outside the macro
* ptat=0 swaps it for a constant 10 uA. The PTAT branch still runs, so v(ptat) shows the temperature.
.subckt antsix_iref_gen iref vdd vss ptat=1
bptat ptat vss v={0.1*(temper+273.15)/300.15}
xrsense ptat sense vss sky130_fd_pr__res_high_po w=2.85 l=81.6
vsense sense vss 0
fmirror vdd iref vsense {ptat}
iconst vdd iref {10u*(1-ptat)}
rout iref vss 1meg
cout iref vss 0.5p
.ends antsix_iref_gen

* static trim levels through the pad driver's resistance
.subckt antsix_trim_drive trim0 trim1 trim2 trim3 vss code=6
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
vbit0 level0 vss {vdd*bit0}
vbit1 level1 vss {vdd*bit1}
vbit2 level2 vss {vdd*bit2}
vbit3 level3 vss {vdd*bit3}
rbit0 level0 trim0 1k
rbit1 level1 trim1 1k
rbit2 level2 trim2 1k
rbit3 level3 trim3 1k
.ends antsix_trim_drive

* one trim pin driven from the logic, through two kit inverters and the pad resistance
* The inverters run from the bench supply, so the pin follows the supply ramp as a pad does.
.subckt antsix_trim_pad bit trim vdd vss
abit [bit] [level] antsix_pad_bridge
.model antsix_pad_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xn1 middle level vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 middle level vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rpad out trim 1k
.ends antsix_trim_pad

* static mode pins through the pad driver's resistance, following the supply as a pad does
.subckt antsix_mode_drive pd ref_int vdd vss power_down=0 internal=0
epd levelpd vss vdd vss {power_down}
eref levelref vss vdd vss {internal}
rpd levelpd pd 1k
rref levelref ref_int 1k
.ends antsix_mode_drive
