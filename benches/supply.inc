* supply through 0.5 nH and 0.5 ohm, reference current from the bench
Vsup vsup 0 {vdd}
Lsup vsup vsupl 0.5n
Rsup vsupl vdd 0.5
Iref vsup iref 50u
