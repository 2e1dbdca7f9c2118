# run from build/tune_devices; writes one gds per device for layout/vco_tune.py
# sizes come in from layout/vco_tune.py through the environment, so the script's table stays the only one

proc write_device {name draw params} {
    load $name
    $draw $params
    save $name
    gds write $name.gds
}

proc size {name} {
    return $::env(TUNE_[string toupper $name])
}

# bank switch, gates contacted on top only, ring metal on top for vss
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w [size switch_w]
dict set p nf [size switch_nf]
dict set p l [size switch_l]
dict set p botc 0
dict set p viagt 100
write_device tune_switch sky130::sky130_fd_pr__nfet_01v8_draw $p

# varactor, each with its own n-well tap ring
set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set p w [size varactor_w]
dict set p nf [size varactor_nf]
dict set p l [size varactor_l]
dict set p botc 0
dict set p viagb 100
write_device tune_varactor sky130::sky130_fd_pr__pfet_01v8_draw $p

# vmid follower
set p [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
dict set p w [size follower_w]
dict set p nf [size follower_nf]
dict set p l [size follower_l]
dict set p botc 0
dict set p viagb 100
write_device tune_follower sky130::sky130_fd_pr__nfet_01v8_lvt_draw $p

# driver devices, ring metal below for the supply rails
foreach {name kind w} [list tune_inv_n nfet [size inverter_wn] tune_inv_p pfet [size inverter_wp] \
        tune_pass_n nfet [size pass_w] tune_level_n nfet [size level_w]] {
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p botc 0
    dict set p viagb 100
    write_device $name sky130::sky130_fd_pr__${kind}_01v8_draw $p
}

# mims
foreach name {bank coupling padding decap control} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w [size mim_$name]
    dict set p l [size mim_$name]
    write_device tune_mim_$name sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
}

# resistors folded into an even number of legs, so both ends are on one side
foreach name {bank feed tap gate ref refb load} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l [size res_${name}_leg]
    dict set p nx [size res_${name}_legs]
    dict set p snake 1
    dict set p guard 0
    write_device tune_res_$name sky130::sky130_fd_pr__res_high_po_0p35_draw $p
}

quit -noprompt
