set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# one corner at a time, as sign-off judges them
foreach corner {slow fast} {
    foreach delay {max min} {
        puts "== $corner $delay"
        report_checks -scenes $corner -path_delay $delay
    }
}
