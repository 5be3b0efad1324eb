* fine time steps at the start of every comparator evaluation
* the latch regenerates within a few ns of each falling clk edge; at the transient's 1 ns maximum step
* its decisions on sub-mv inputs came out of the integration error, not the circuit, so these
* breakpoints every 40 ps for the first 4 ns after each falling edge force a fine step there alone
vfine fine 0 pwl(0p 0 40p 0 80p 0 120p 0 160p 0 200p 0 240p 0 280p 0 320p 0 360p 0 400p 0 440p 0 480p 0 520p 0 560p 0 600p 0 640p 0 680p 0 720p 0 760p 0 800p 0 840p 0 880p 0 920p 0 960p 0 1000p 0 1040p 0 1080p 0 1120p 0 1160p 0 1200p 0 1240p 0 1280p 0 1320p 0 1360p 0 1400p 0 1440p 0 1480p 0 1520p 0 1560p 0 1600p 0 1640p 0 1680p 0 1720p 0 1760p 0 1800p 0 1840p 0 1880p 0 1920p 0 1960p 0 2000p 0 2040p 0 2080p 0 2120p 0 2160p 0 2200p 0 2240p 0 2280p 0 2320p 0 2360p 0 2400p 0 2440p 0 2480p 0 2520p 0 2560p 0 2600p 0 2640p 0 2680p 0 2720p 0 2760p 0 2800p 0 2840p 0 2880p 0 2920p 0 2960p 0 3000p 0 3040p 0 3080p 0 3120p 0 3160p 0 3200p 0 3240p 0 3280p 0 3320p 0 3360p 0 3400p 0 3440p 0 3480p 0 3520p 0 3560p 0 3600p 0 3640p 0 3680p 0 3720p 0 3760p 0 3800p 0 3840p 0 3880p 0 3920p 0 3960p 0 4000p 0 {tclk} 0) r=0
rfine fine 0 1k
