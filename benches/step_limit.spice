* STEP LIMIT
* Breakpoints every 0.5 ns for 22 ns after each clock edge and every 1 ns from 55 to 80 ns keep the time
* step short while the phase generator switches, where a longer step can let a Newton attempt overflow
* the PSP103 model and stop the run with "timestep too small". The node drives nothing. The pattern
* repeats every half period from 200 ns before an edge of a 1 MHz clock whose rising edges fall at
* 0.25 us + k us, because ngspice sets no breakpoint after the last point of a repeat and would otherwise
* skip the first points of every window.
.subckt step_limit
vlimit limit 0 pwl(
+ 0 0  200n 1m  200.5n 0  201n 1m  201.5n 0  202n 1m  202.5n 0  203n 1m
+ 203.5n 0  204n 1m  204.5n 0  205n 1m  205.5n 0  206n 1m  206.5n 0  207n 1m
+ 207.5n 0  208n 1m  208.5n 0  209n 1m  209.5n 0  210n 1m  210.5n 0  211n 1m
+ 211.5n 0  212n 1m  212.5n 0  213n 1m  213.5n 0  214n 1m  214.5n 0  215n 1m
+ 215.5n 0  216n 1m  216.5n 0  217n 1m  217.5n 0  218n 1m  218.5n 0  219n 1m
+ 219.5n 0  220n 1m  220.5n 0  221n 1m  221.5n 0  222n 1m  255n 0  256n 1m
+ 257n 0  258n 1m  259n 0  260n 1m  261n 0  262n 1m  263n 0  264n 1m
+ 265n 0  266n 1m  267n 0  268n 1m  269n 0  270n 1m  271n 0  272n 1m
+ 273n 0  274n 1m  275n 0  276n 1m  277n 0  278n 1m  279n 0  280n 1m
+ 500n 0) td=50n r=0
rlimit limit 0 1g
.ends step_limit
