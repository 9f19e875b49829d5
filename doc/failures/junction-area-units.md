# Junction areas in square metres

In a prototype of the driver settling deck the driver PMOS was written with `as={wp*0.34}`. With wp = 12 µm in metres this gives 4.1e-6 m², about 4 mm² of junction on every driver. VREF then rose by only a few millivolts in the first 10 ns and the MSB step never appeared.

The areas must carry the unit of the second factor, as in `as={wp*0.34e-6}` or a literal such as `as=3.4p`. Every device in the committed schematics and benches uses literal values, which `make build/netlist/driver.spice` shows in the netlist.
