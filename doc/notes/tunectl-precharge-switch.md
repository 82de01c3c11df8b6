# tunectl: slow precharge at ss and cold

## Failure
At the ss, high R and C, 1.71 V, -40 C crossing the precharge took 4.5 us, close to the 5 us allowed.

## Cause
The fin switch was a 4 um standard-vt NMOS. At 0.80 V with a 1.71 V gate it runs near threshold, and the current that keeps charging C1 through R2 dropped more than 10 mV across it for several microseconds. The precharge buffer also slewed at only about 0.6 V/us with a 1 pF Miller capacitor.

## Fix
The fin switch is now 16 um of standard-vt NMOS with 8 um of lvt PMOS, and the Miller capacitor is 0.6 pF (phase margin still 58.6 degrees or more). The same crossing now precharges in 2.1 us.
