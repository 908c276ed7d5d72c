* fraying-map testbench ibias source: a PMOS mirror whose reference leg sits on its own bench supply,
* so only the output device's current reaches avdd

.subckt ibias_source avdd vbench ibias
xmref pref pref vbench vbench sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 1u
xmout ibias pref avdd avdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ibias_source
