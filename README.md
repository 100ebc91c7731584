# Ilirez

Ilirez is a 2.4 GHz differential LC VCO in SKY130 for the synthesizer of a
low-power radio transceiver. Its tank is a shorted, tapered differential line
loaded by a MIM capacitor, the capacitor-loaded tapered half-resonator carried
down from 60 GHz to the ISM band. A complementary lvt cross-coupled pair
restores the tank loss, a mirrored tail sets its current from a 100 uA
reference, an AC-coupled MOS varactor tunes finely over 0.3 to 1.3 V, a 4-bit
binary MIM bank selects the band, and a CML buffer drives the clock input of
a divide-by-2.

```
                          vdd
                           |
                  +--------+--------+
                  |  ilirez_pair    |   PMOS pair on vdd, lvt, L 0.35 um
   line           |  (cross-coupled)|
 (bench model) ---+ tank_p   tank_n +--- ilirez_mimload
                  |  NMOS pair, lvt |--- ilirez_bank <--- b3 b2 b1 b0
                  +--------+--------+--- ilirez_varactor <--- vtune, b3, vref (MIM coupled)
                           | tail
                    ilirez_tail  <---- ibias 100 uA, en
                           |                 (also feeds the buffer tail and vref)
                    ilirez_settle <--- tank_p, tank_n, en   (start-up bypass of the tail filters)
   tank_p, tank_n ---> ilirez_buffer (CML) ---> out_p, out_n ---> divider_load (bench)
```

## Results

Every figure below is from spec/table.md of the full sign-off run `signoff
run signoff/ilirez.toml` that `.ci/run` made on a clean clone of commit
5aefee3 on 2026-12-26: SIGNOFF PASS for the whole VCO and SIGNOFF OPEN for
the drawn core, whose one open item is a tool row. That `.ci/run` passed,
inside CI's 2-core CPU budget (see Bench run times). Every row is extracted: the benches simulate the project's
extraction of the drawn core (`make extract`) with the tapered line
attached. Worst over the corners tt,
ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C,
passives low), and over the mismatch samples at tt where a row has them.
The start-up rows include runs at -40 C and 85 C and at 1.62 V and 1.98 V
of each corner. The last row is from signoff/ilirez_core.toml in the same
run.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Frequency at code 8, tune 0.8 V, from enable | 2380 to 2500 | 2414.8 | MHz | tt | met, extracted |
| Frequency at code 8, tune 0.8 V, over corners | 2240 to 2640 | 2391.4 (low), 2438.8 (high) | MHz | ss_cold, ff_hot | met, extracted |
| Coverage margin of 2380 to 2500 MHz | at least 0 | 13.91 | MHz | ss_cold | met, extracted |
| Coverage margin, 5 mismatch samples | at least 0 | 16.00 | MHz | tt sample 1 | met, extracted |
| Fine-tune gain, every code | 30 to 90 | 52.2 (low), 81.4 (high) | MHz/V | ss_cold, ff_hot | met, extracted |
| Fine-tune gain, 5 mismatch samples | 30 to 90 | 54.2 (low), 78.1 (high) | MHz/V | tt samples 1, 2 | met, extracted |
| Buffer swing into the divider input | at least 400 | 1447 | mVpp | ff_hot | met, extracted |
| Pair conductance over the rest of the tank loss | at least 2 | 2.49 | | ss_cold, 85 C, 1.62 V | met, extracted |
| Same, 20 mismatch samples | at least 2 | 3.11 | | tt sample 13 | met, extracted |
| Amplitude error 100 ns after enable | at most 10 | 2.73 | % | ss_cold | met, extracted |
| Lowest supply keeping the tail within 5% | at most 1.62 | 1.587 | V | ss_cold | met, extracted |
| Supply power of core, buffer and bias | at most 12 | 7.25 | mW | tt | met, extracted |
| Phase noise at 1 MHz, estimate with the tail term | at most -108 | -111.65 | dBc/Hz | tt | met, extracted |
| Phase noise at 1 MHz, estimate, stretch | at most -115 | -111.65 | dBc/Hz | tt | missed (stretch) |
| Verilog-A model frequency against the extracted VCO, 18 points | at most 1 | 0.411 | % | ff_hot, code 0, 1.3 V | met, model against extracted |
| Drawn core: pair conductance over tank loss (ilirez_core.toml) | at least 2 | 2.49 | | ss_cold, 85 C, 1.62 V | met in all 12 runs, extracted |

The phase-noise figure is an estimate from `.noise`, the tank's AC impedance
and the simulated amplitude (see doc/datasheet.rst), because ngspice has no
periodic noise analysis. The mismatch rows are judged on the extraction,
where each varactor section is one kit instance with m equal to its stripe
count, so all stripes of a section share one mismatch draw; that overstates
the varactor's spread (doc/datasheet.rst gives the spread of the same seeds
on the schematic, where each section is a VM instance). The tail-ratio fault
and the bank fault of signoff/ilirez.toml (the bank fault moves the model
row to 11.5% to 14.3%) and the MIM-load fault of signoff/ilirez_core.toml
were caught in the same run. The datasheet is doc/datasheet.rst, the design
review table doc/design_review.rst, and the design failures met so far
doc/failures.rst. What is not yet met or built is listed in signoff/pending,
which `make check` prints.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT` (`$PDK_ROOT/sky130A`),
ngspice, xschem, Magic, netgen, KLayout, OpenVAF, tclsh 8.6 and `signoff`,
the project's sign-off tool, which must be on `PATH`. With those in place:

    make            # netlists the leaf schematics and writes the tapered line
    make layout     # draws the core in Magic (build/layout/ilirez_core.gds)
    make extract    # extracts the drawn core and merges its fingers
    make check      # builds, runs the tcltest suite, then signoff run
    make model      # compiles the Verilog-A model and runs its example deck

`make sim` runs the whole VCO at the typical corner and prints its frequency,
amplitude, buffer swing and power. `make test` runs the tcltest files under
tests/. `make model` compiles model/ilirez_vco.va with OpenVAF and runs
model/example.sp with the model card that the last sign-off run fitted at
tt (or the card that `MODEL_CARD` names). `make plots` redraws the
datasheet plots from the last sign-off run (or the runs that `PLOT_MODEL`,
`PLOT_NOISE`, `PLOT_MAIN` and `PLOT_SETTLING` name) and needs gnuplot
(Debian's gnuplot-nox); `make layout_picture` redraws doc/layout.png from
the built GDS and needs KLayout's Python module.

The benches run only through `signoff`, which supplies the kit's models,
corners, temperatures, seeds and the netlists; a deck run by hand has none
of them. `make check` runs `signoff run` on both configurations.
signoff/ilirez.toml holds every row of the whole VCO and simulates the
project's extraction of the drawn core with the line attached.
signoff/ilirez_core.toml judges the drawn core: DRC, LVS, the project's
extraction and the startup_gm row on that extraction. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. In the clean-clone run of
5aefee3, signoff/ilirez.toml ended with SIGNOFF PASS and
signoff/ilirez_core.toml with SIGNOFF OPEN, because one Magic DRC rule stays
open as a tool row (see signoff/pending). `make check` also
prints the CPU time of every ngspice run, the minutes that run in series and
the CPU budget of a 2-core machine, 2 x (120 minutes less those minutes),
and fails past it.

`make once` runs the checks that are kept outside CI: at the typical corner
the tail-current sense and the 1 MHz modulation of the tail that check the
phase-noise estimate's low-frequency term, the settling after enable, the
tail strap at twice the oscillation frequency and the device-probe
comparison of the start-up ratio; negres at ss_cold with the pair's drawn
gate resistance; the power-up transient against the -40 C operating points
at tt, ss_cold and ff_hot; and the tuning bench on the schematic, whose
varactor sections are VM instances, for the spread of the fine-tune gain
without the extraction's shared draw (see doc/datasheet.rst and
doc/layout.rst). The longest of them, the modulation run, took 1159 s of
wall time on 2026-12-24 with other runs sharing the machine. `make
crossings` runs the tuning and negres benches at the three crossing
corners.

## Bench run times

Time of each ngspice run, with its measurement script, in the clean-clone
run of `.ci/run` of commit 5aefee3 on 2026-12-26, one thread a run, with an
empty HOME, on this machine (8 cores), with nothing else running. The whole
of `.ci/run` took 19.8 minutes of wall time and 101.2 minutes of CPU time,
against a 2-core budget of 2 x (120 - 6.9) = 226.3 minutes; 6.9 minutes run
in series (0.8 of build and tests, and 6.1 of the faults check, which runs
the model bench again at every corner for the bank fault and negres at
twelve points for the tail-ratio fault). `make check` printed these figures.

| Bench | Runs | Each run, wall | CPU in all | Contents |
|---|---|---|---|---|
| main | 3 | 224 s (longest 233 s) | 567 s | .noise for the kick, 510 ns transient from enable, 250 ns from the enabled operating point |
| tuning | 8 | 220 s (longest 238 s) | 1563 s | four transients of 550 ns at a fixed 20 ps step, each a tune end and half of the band, one code a plateau |
| negres | 35 | 13 s (longest 21 s) | 415 s | operating point and AC for every code, varactor Q, supply sweep |
| negres, drawn core | 12 | 38 s (longest 62 s) | 207 s | the same deck on the core configuration |
| noise | 3 | 285 s (longest 290 s) | 849 s | codes 0, 8, 15: .noise, AC and five transients of 200 ns each |
| model | 3 | | 1004 s | block runs, fit, OpenVAF, the model, the extracted VCO at 18 points in nine runs a corner |
| bank fault | 3 | | 1001 s | the model bench again at every corner, in the faults check |
| tail-ratio fault | 12 | | 144 s | negres at the twelve start-up points, in the faults check |

The machine's speed varies from day to day. On 2026-12-25 the same kind of
machine was slower: its clean-clone runs of the earlier benches took 317.7
and 344.3 minutes of CPU, about 2.0 and 2.2 times what those benches would
take at this run's speed (an estimate from this run's cost per simulated
nanosecond). At that speed this run would take about 200 to 225 minutes
against a budget near 210, so the budget holds on a fast day and is at its
edge on a slow one. The tuning bench was the largest until it read each code
after a band step inside a run, in place of 32 starts of 200 ns a run
(doc/failures.rst, "Thirty-two starts a tuning run"); the model bench and
its bank fault now take about as much together.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the seven leaf schematics |
| spice/ | ilirez_core.spice, the level above, and divider_load.spice, a bench cell |
| layout/ | the core's Magic layout scripts (the assembly and one for each leaf), its extraction script, the finger merge and the picture script |
| line/ | the tapered-line generator |
| benches/ | the ngspice decks and their shared fixture |
| meas/ | Tcl measurement procedures, run after the decks |
| signoff/ | the two sign-off configurations (the whole VCO and the drawn core), the copies of the locked limits, pending |
| model/ | the Verilog-A model, its fit bench and its example deck |
| tests/ | tcltest files, cases/ and faults/ |
| doc/ | datasheet, core layout, design review, failure notes, plots |

## Licence

Apache 2.0, as the kit's; see LICENSE.
