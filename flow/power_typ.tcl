# Power of the routed trim logic at the typical corner (1.20 V, 25 C).
set devra_lib $::env(DEVRA_TYP_LIB)
set devra_res $::env(DEVRA_RESULTS)
read_liberty $devra_lib
read_db $devra_res/6_final.odb
read_sdc $devra_res/6_final.sdc
read_spef $devra_res/6_final.spef
set_propagated_clock [all_clocks]
# OpenSTA's default, stated: each input toggles at 0.1 of the clock rate, duty 0.5.
set_power_activity -input -activity 0.1 -duty 0.5
report_power > $::env(DEVRA_POWER_RPT)
