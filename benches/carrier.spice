* the code and control that put the typical corner within 5 MHz of 2.44 GHz, at each coil q
.param code=7 control={qcoil < 7 ? 1.2 : 1.07}
