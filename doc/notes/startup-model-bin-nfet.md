# Long narrow nfets in the start-up cell

Two reference geometries tried in the start-up detectors did not simulate.

- An nfet_01v8 of W = 1, L = 30 has no model bin. ngspice stops with "could not find a valid modelname".
- An nfet_01v8 of W = 0.42, L = 20 as the hysteresis device of the core detector stopped the initial operating point at slow with "timestep too small", although tt and fast ran.

We keep every nfet of the start-up cell at L of 20 or less and W of 0.42 only up to L = 16, and reach lower currents with devices in series. The pfet case of the same bins is in the note on the start-up pull-up stack.
