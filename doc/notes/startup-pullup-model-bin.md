# Start-up pull-up stack fails at ss

The weak pull-up of the bias path was first drawn as eight pfet_01v8 of W=0.42 L=20 in series.
At the ss corner ngspice stops with `Fatal: Pclm ... is not positive` in pshort_model.41, the bin
that holds the narrowest and longest PMOS, so neither the bias bench nor the start-up bench ran at
slow.

We widened the stack devices to W=0.5 L=20. That geometry falls in a bin with valid ss parameters,
and the pull-up current moves by about 10%, which the release margin absorbs. No device in the bias
or start-up cells now uses W=0.42 with L=20.
