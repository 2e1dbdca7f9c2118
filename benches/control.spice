* static control through 1k, set by each deck through control
vcontrol controlsrc 0 {control}
rcontrol controlsrc vctrl 1k
