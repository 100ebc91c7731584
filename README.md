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
f6c3ad1 on 2026-12-24 (exit 0, SIGNOFF OPEN). These rows are on the
schematic (leaf netlists from xschem with junction areas, the drawn feed and
tail-strap resistors and estimated wire capacitance), because the whole
VCO's benches do not run on the extracted core yet. Worst over the corners
tt, ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C,
passives low), and over the mismatch samples where a row has them. The last
row is from signoff/ilirez_core.toml in the same run, on the project's
extraction of the drawn core.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Frequency at code 8, tune 0.8 V, from enable | 2380 to 2500 | 2412.7 | MHz | tt | met, schematic |
| Frequency at code 8, tune 0.8 V, over corners | 2240 to 2640 | 2369.3 (low), 2457.6 (high) | MHz | ss_cold, ff_hot | met, schematic |
| Coverage margin of 2380 to 2500 MHz | at least 0 | 9.71 | MHz | ss_cold | met, schematic |
| Coverage margin, 5 mismatch samples | at least 0 | 13.96 | MHz | tt sample 1 | met, schematic |
| Fine-tune gain, every code | 30 to 90 | 45.1 (low), 74.6 (high) | MHz/V | ss_cold, ff_hot | met, schematic |
| Fine-tune gain, 5 mismatch samples | 30 to 90 | 52.1 (low), 65.8 (high) | MHz/V | tt samples | met, schematic |
| Buffer swing into the divider input | at least 400 | 1385 | mVpp | ff_hot | met, schematic |
| Pair conductance over the rest of the tank loss | at least 2 | 2.50 | | ss_cold, 85 C, 1.62 V | met, schematic |
| Same, 20 mismatch samples | at least 2 | 3.20 | | tt sample 11 | met, schematic |
| Amplitude error 100 ns after enable | at most 10 | 2.17 | % | ss_cold | met, schematic |
| Lowest supply keeping the tail within 5% | at most 1.62 | 1.590 | V | ss_cold | met, schematic |
| Supply power of core, buffer and bias | at most 12 | 7.24 | mW | tt | met, schematic |
| Phase noise at 1 MHz, estimate with the tail term | at most -108 | -111.1 | dBc/Hz | ff_hot | met, schematic |
| Phase noise at 1 MHz, estimate, stretch | at most -115 | -111.4 | dBc/Hz | tt | missed (stretch) |
| Model frequency against the extracted circuit | at most 1 | | % | | not built, pending |
| Drawn core: pair conductance over tank loss (ilirez_core.toml) | at least 2 | 2.36 | | ss_cold, 85 C, 1.62 V | met in 10 of 12 runs, extracted; the ff_hot runs at -40 C are voided by ngspice errors (pending) |

The phase-noise figure is an estimate from `.noise`, the tank's AC impedance
and the simulated amplitude (see doc/datasheet.rst), because ngspice has no
periodic noise analysis. The datasheet is doc/datasheet.rst, the design review
table doc/design_review.rst, and the design failures met so far
doc/failures.rst. What is not yet met or built is listed in signoff/pending,
which `make check` prints.

The three review measurements that led to the present tail were repeated on
it at tt, code 8 and tune 0.8 V, in the `make once` runs of 2026-12-23. The
tail current noise at 1 MHz is 44.8 pA/rtHz (323 pA/rtHz before), from
`tail_sense`. The static pushing is -51.7 MHz/mA against the tail current
(-50.7 MHz/mA before), from `pushing_fm`. After enable the frequency stays
within 1 MHz of the reading from the enabled operating point from 55 ns on
at tt (before, it took about 6 us), from the `settling` bench, and from
365 ns on at ss_cold in a run of the same bench at that corner.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT` (`$PDK_ROOT/sky130A`),
ngspice, xschem, Magic, netgen, KLayout, tclsh 8.6 and `signoff`, the project's sign-off tool, which
must be on `PATH`. With those in place:

    make            # netlists the leaf schematics and writes the tapered line
    make layout     # draws the core in Magic (build/layout/ilirez_core.gds)
    make extract    # extracts the drawn core and merges its fingers
    make check      # builds, runs the tcltest suite, then signoff run

`make sim` runs the whole VCO at the typical corner and prints its frequency,
amplitude, buffer swing and power. `make test` runs the tcltest files under
tests/. `make plots` redraws the datasheet plots from the last sign-off run
and needs gnuplot; `make layout_picture` redraws doc/layout.png from the
built GDS and needs KLayout's Python module.

`make check` runs `signoff run` on both configurations. signoff/ilirez.toml
holds every row of the whole VCO and still simulates the schematic.
signoff/ilirez_core.toml judges the drawn core: DRC, LVS, the project's
extraction and the startup_gm row on that extraction. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. This version ends with
SIGNOFF OPEN, because the Verilog-A model is not built, the whole VCO's
benches do not yet run on the extracted core, and one Magic DRC rule stays
open as a tool row (see signoff/pending).

`make once` runs, at the typical corner, the checks that are kept outside
CI: the tail-current sense and the 1 MHz modulation of the tail that check
the phase-noise estimate's low-frequency term, the settling after enable and
the device-probe comparison of the start-up ratio, and negres at ss_cold
with the pair's drawn gate resistance (see doc/datasheet.rst and
doc/layout.rst).
The longest of them, the modulation run, took 929 s on one thread on
2026-12-23. `make crossings` runs the tuning and negres benches at the three
crossing corners; its tuning runs took 1636 s on average that day.

## Bench run times

Time of each ngspice run, with its measurement script, in the clean-clone
run of `.ci/run` of commit f6c3ad1 on 2026-12-24, one thread a run, on this
machine (8 cores). The two configurations ran side by side: the whole VCO's
spec check took 22 minutes of wall time (1310 s), the drawn core's 43
minutes (2608 s), set by its runs at -40 C, and the whole of `.ci/run`
about 56 minutes, over the 30 minutes aimed at. `make check` prints these
times after each run.

| Bench | Runs | Each run | Contents |
|---|---|---|---|
| main | 3 | 559 s (longest 569 s) | .noise for the kick, 510 ns transient from enable, 250 ns from the enabled operating point |
| tuning | 8 | 784 s (longest 839 s) | 32 transients of 240 ns at a fixed 20 ps step, every code at both tune ends |
| negres | 35 | 29 s (longest 185 s) | operating point and AC for every code, varactor Q, supply sweep |
| negres, drawn core | 12 | 1190 s (longest 2446 s) | the same deck on the project's extraction of the core |
| noise | 3 | 299 s (longest 309 s) | codes 0, 8, 15: .noise, AC and five transients each |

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
| tests/ | tcltest files, cases/ and faults/ |
| doc/ | datasheet, core layout, design review, failure notes, plots |
