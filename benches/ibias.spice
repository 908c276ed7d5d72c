* fraying-map testbench ibias source: a PMOS mirror whose reference leg sits on its own bench supply,
* so only the output device's current reaches avdd

.subckt ibias_source avdd vbench ibias

* REFERENCE LEG
iref pref 0 1u
rref pref 0 1g                     ; reference output resistance, 0.05 % of iref
xmref pref pref vbench vbench sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT
* The output device is the compliance limit. With the IP's input switch open it enters triode, and
* ibias rests at avdd with no current, so power-down draws nothing from this source.
xmout ibias pref avdd avdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rout ibias avdd 1g                 ; source output resistance, 0.07 % of 1 uA at the pin's 0.37 V

.ends ibias_source
