* shared by every whole-circuit deck
.include spice/vco_top.spice
.include spice/coil.spice
.include spice/divider_load.spice

* band code and control, set by each deck through code and control
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* supply, bits and control through real source impedances
vsupply supply 0 {supply}
rsupply supply vdd 0.2
vbit0 bit0src 0 {bit0*supply}
vbit1 bit1src 0 {bit1*supply}
vbit2 bit2src 0 {bit2*supply}
vbit3 bit3src 0 {bit3*supply}
rbit0 bit0src b0 1k
rbit1 bit1src b1 1k
rbit2 bit2src b2 1k
rbit3 bit3src b3 1k
vcontrol controlsrc 0 {control}
rcontrol controlsrc vctrl 1k

xdut vdd 0 en iref vctrl b0 b1 b2 b3 tankp tankn outp outn vco_top
xcoil tankp tankn 0 coil qcoil={qcoil}
xdivider outp outn vdivider 0 divider_load

* the divider has its own supply, so that power counts the ip alone
vdivider dividersrc 0 {vdd}
rdivider dividersrc vdivider 0.2

* enable at t_enable with a 100 ps edge through 1k
venable enablesrc 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {supply})
renable enablesrc en 1k

* the 1 mV differential kick at enable, 2 fC into about 2 pF
ikick tankn tankp pulse(0 20u {t_enable} 10p 10p 100p)
