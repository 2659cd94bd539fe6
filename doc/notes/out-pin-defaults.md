# Output: pin default current

The first pin defaults were one pfet_01v8 of 0.42/16 per pin, with its gate on GP. We expected 1/305 of the 3.5 uA branch, but the narrow device carries about 54 nA at tt. With PD driven low this alone was half of the 0.1 uA line, and a trim code that fights every default would have drawn about 0.35 uA.

Fix: every default is now four 0.42/16 devices in series, and the NMOS defaults mirror a diode stack of the same four devices, which a fifth GP copy feeds. The PD default then draws 12.8 nA at tt and 14.2 nA at ff, 1.98 V, 100 C. The worst case is six fighting pins plus the diode stack, about 0.1 uA at ff.

In power-down GP sits at VDD and the defaults stop. Half-latch keepers then hold PD high and each TRIM pin at its last level, so they draw nothing once a pin has settled. A driver that overrides a keeper sees at most about 1 uA through the long limiter device until the keeper lets go.
