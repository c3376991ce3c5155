# ---------------------------------------------------------------------------
# extract.tcl    routed parasitics at min, nominal and max RC
# ---------------------------------------------------------------------------
read_db $::env(FLOW_ODB)

set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
foreach rc {min nom max} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.$rc.calibre
    write_spef $::env(SPEF_DIR)/$rc.spef
}
