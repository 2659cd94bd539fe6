# The model's defaults

A user instantiates `model/maycurv.va` as `.model maycurv_model maycurv` with no parameters, so the file's defaults are what a system simulation gets at tt. The model row did not see them, because the model bench puts every fitted parameter on the `.model` line.

## Failure

With nothing on its `.model` line the model gave 0.92152 V at 0 C where the whole circuit gives 0.89997 V (tt, code 16, extracted core, bank, ladder and OTA). Over 0 to 100 C it was 21.56 mV high, 2.4% at every temperature, while the fitted model row gave 0.0163 mV (`signoff sim signoff/maycurv.toml model --corner tt --samples 0 -j 1`, with the bench of commit 2561467).

## Cause

The defaults of the fixed part of R_OUT were those of the ladder before the N = 24 core: 105 units, a last strip of 14.35 um and 234511 Ohm at code 0. When N went to 24, VREF rose by 2.40% and R_OUT was shortened in `tools/gen_out.py` to 102 units and a last strip of 24.56 um (note on the curvature sweep), which is 229025.5 Ohm with the tap switch. The ratio 234511 / 229025.5 = 1.024 is the whole error. The model bench takes its ladder from `tools/gen_out.py`, so its row stayed met. The leaf cubics among the defaults were from an older fit as well.

A hand estimate gave 0.016 mV at tt with only the three ladder values corrected on the `.model` line. The simulation after the fix below gave 0.0163 mV with every default written from the fit.

## Fix

- Row `model_shipped` runs the compiled model with an empty parameter list in the model bench, against the same sweep of the whole circuit at the trimmed code, and holds it to 0.5 mV at tt. It missed at 21.56 mV on the former file.
- `tools/model_defaults.py` writes every default of the model file from `model_parameters.json` of a model bench run at tt, and the ladder's from `gen_out.model_ladder()`, which the model bench also takes its ladder from. Only the core's unit counts, `c_stacks` and `vlogic` are set by hand. `make model-defaults` runs the bench at tt and writes its fit in.
- The build writes `build/model/maycurv.va` from the committed file with the ladder from the generator, and sign-off's `rebuilt` check fails when the two differ. On the former file it reported "model/maycurv.va: differs from build/model/maycurv.va".

## A second failure on the way

With the defaults written from the fit, the model bench stopped at fast. Its first model run, which biases the bank and amplifier decks, had taken its leaf figures from the defaults, so the bank deck saw slightly different hold voltages. Under KLU the servoed operating point at 100 C and 2.03 V then failed gmin and source stepping. The same deck solved all 33 points with Sparse 1.3. The bank deck now selects Sparse 1.3, as the amplifier deck already did, and the first model run is given ideal leaves for every leaf parameter. The fit therefore no longer depends on the defaults that are written from it, and a second `make model-defaults` changed only the last digits of the leaf cubics.

## Result

Run Q is `signoff sim signoff/maycurv.toml model --corner C --samples 0 -j 1` for C = tt, slow and fast, one run each, side by side, on commit 941593d, with the extracted core, bank, ladder and OTA:

| Corner | Trimmed code | Fitted model, `err_mv` | Model as shipped, `shipped_err_mv` |
|---|---|---|---|
| tt | 16 | 0.0163 mV | 0.0163 mV |
| slow | 15 | 0.0107 mV | 1.40 mV |
| fast | 17 | 0.0258 mV | 1.37 mV |

Row `model_shipped` judges tt only. At slow and fast the defaults, which are the tt fit, lie 1.4 mV from the transistors, so a simulation at those corners must take the corner's fit from the model bench.
