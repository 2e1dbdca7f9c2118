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

# a transistor sized by its entries in the table, gates contacted on one side only, ring metal on the
# side that via names (viagt on top, viagb below)
proc sized_device {name device prefix via} {
    set p [sky130::${device}_defaults]
    dict set p w [size ${prefix}_w]
    dict set p nf [size ${prefix}_nf]
    dict set p l [size ${prefix}_l]
    dict set p botc 0
    dict set p $via 100
    write_device $name sky130::${device}_draw $p
}

# bank switch, ring metal on top for vss; varactor, each with its own n-well tap ring; vmid follower
sized_device tune_switch sky130_fd_pr__nfet_01v8 switch viagt
sized_device tune_varactor sky130_fd_pr__pfet_01v8 varactor viagb
sized_device tune_follower sky130_fd_pr__nfet_01v8_lvt follower viagb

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
