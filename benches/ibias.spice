* fraying-map testbench ibias source: a PMOS mirror whose reference leg sits on its own bench supply,
* so only the output device's current reaches avdd

.subckt ibias_source avdd vbench ibias

* REFERENCE LEG
xmref pref pref vbench vbench sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 1u

* OUTPUT
* The output device is the source impedance and the compliance limit: 21 to 39 MOhm over the corners,
* and 90 % of the current at 0.11 to 0.13 V below avdd. With the IP's input switch open it enters
* triode and ibias rests at avdd with no current.
xmout ibias pref avdd avdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends ibias_source
