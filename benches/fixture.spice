* shared by every whole-circuit deck; the band code comes from benches/bits.spice or the control logic,
* and the control from benches/control.spice or the deck
.include spice/vco_top.spice
.include spice/coil.spice
.include spice/divider_load.spice

* supply through a real source impedance
vsupply supply 0 {supply}
rsupply supply vdd 0.2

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
