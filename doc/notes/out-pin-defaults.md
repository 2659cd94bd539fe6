# Output: pin defaults

An open PD pin must power the block down, and open TRIM pins must select code 16 (TRIM4 high, TRIM3 to TRIM0 low). The defaults take their bias from the rails alone, so they work in power-down and before the core has started.

## Design

| Pin | Default | Device |
|---|---|---|
| PD | pulled up | 15 pfet_01v8 0.42/16 in series, gates at VSS |
| TRIM4 | pulled up | 15 pfet_01v8 0.42/16 in series, gates at VSS |
| TRIM3 to TRIM0 | pulled down | 4 nfet_01v8 0.42/16 in series each, gates on `pull_bias` |
| `pull_bias` | reference | 15 pfet_01v8 0.42/16 in series (gates at VSS) into a diode stack of 4 nfet_01v8 0.42/16 |

The pull-downs mirror the reference branch, so every default carries about the same current as a pull-up. The reference branch draws its current at all times, in power-down too. A pin draws current only while a driver holds it against its default. No device of the defaults has its gate on GP or on the bias generator.

The first design took the gates from GP, which sits at VDD in power-down and before start-up, so an open TRIM pin floated with PD high and the decoder inputs could draw crowbar current. Half-latch keepers held the pins in power-down. The new defaults are on at all times, so the keepers and their inverters are gone.

The stacks use L=16 because 0.42/20 falls in a model bin whose parameter check fails at ss (Pclm below zero), which stopped the operating point at slow.

## Current

Current of one default held against its pin (PD driven low), from `core_out_ideal.sp`, `core_out_slow.sp` and `core_out_fast.sp`:

| Corner | Current |
|---|---|
| tt, 1.8 V, 27 C | 44 nA |
| slow, 1.62 V, 0 C | 25 nA |
| fast, 1.98 V, 100 C | 68 nA |

In power-down with the pins at their defaults only the reference branch draws, 68 nA at fast. In operation with PD driven low, the PD default and the reference draw about 90 nA at tt, within the 0.1 uA line of the supply budget.
