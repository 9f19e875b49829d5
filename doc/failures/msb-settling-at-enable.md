# MSB step still settling when latch 2 fires at fast

The settling bench (three conversions at +0.93, -0.93 and +0.31 V) reads the differential plate error at each
enable of latches 2 to 10, extrapolated from the plates' tail before the enable. With the ready cell's 4 um
delay capacitor the MSB step left 0.32 LSB at fast and 0.26 LSB at fast_cold against 0.25 LSB. The ready delay
there is about 1.34 ns, while the driver_settling bench needs 1.0 ns for 0.25 LSB after the driver input
switches, and the top plate's tail decays with about 0.18 ns.

Fix: the delay capacitor is 4.5 um square (about 31 fF), which lengthens each ready delay by about a quarter.
The same bench then gave 0.016 LSB at fast and 0.067 LSB at fast_cold, and the typical staircase 0.055 LSB.
Each conversion is about 0.35 ns a step longer at fast and 0.6 ns at slow.

The first estimate took its three samples over the last 0.4 ns and read the MSB tail about twice too high
(0.109 LSB against a direct 0.047 LSB at typical), because the tail is faster early on. It now uses the last
0.2 ns, and a tail that decays more slowly than 0.8 a spacing is charged as drift instead of extrapolated.

Runs: settling bench at fast, fast_cold and slow with both capacitors, staircase at typical, settling_check at
typical (stretched ready delays), schematic.
