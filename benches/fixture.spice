* AUCRO bench fixture: host supplies, pins through real source impedances, flip-flop loads

* reference current, a host mirror of 10 Meg output resistance behind 100 fF of pad
iref vddhost iref {iref}
rref vddhost iref 10meg
cref iref 0 100f

* ngspice resolves this path from the folder of this file
.include fixture_pins.spice
