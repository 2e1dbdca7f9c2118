# run from build/core_devices; writes one gds per device for layout/vco_core.py

proc write_device {name draw params} {
    load $name
    $draw $params
    save $name
    gds write $name.gds
}

set cap [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cap w 17
dict set cap l 17
write_device core_mim sky130::sky130_fd_pr__cap_mim_m3_1_draw $cap

# resistors without their own guard rings, the cell's p-tap ring serves them all
foreach length {9 19 44 54} {
    set res [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set res l $length
    dict set res guard 0
    write_device core_res_$length sky130::sky130_fd_pr__res_high_po_0p35_draw $res
}

quit -noprompt
