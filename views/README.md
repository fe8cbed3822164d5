# User views of the macro

The macro is the subcircuit `donacyc` in `spice/donacyc.spice`. It comes with an xschem symbol
for your schematics and a testbench that you run with plain ngspice and the SG13G2 kit.

## Symbol

`xschem/donacyc.sym` places the supplies on the top and bottom edges, the analog inputs and then
the clock and controls on the left, and the code and status outputs on the right. Its format
string names every pin, so an instance netlists to the pins of the `.subckt` card in their order,
whatever the drawing. `tests/test_views.tcl` netlists a schematic that holds one instance and
compares it with the card.

The symbol is a primitive: xschem writes the instance but no subcircuit. Include the macro's
netlists in your deck, as the testbench does.

## Testbench

`views/donacyc_tb.sp` ramps the supplies, releases RESET_N at 200 ns, lets the macro calibrate
with CAL_AVG 0 and converts one DC level (`level`, +0.1 V differential). Every input comes
through 50 ohm with 1 ns edges. The run stops 100 ns into the first VALID strobe and prints the
code.

The deck needs these settings.

| setting | value |
|---|---|
| `PDK_ROOT` | the folder that holds `ihp-sg13g2` |
| `SPICE_USERINIT_DIR` | `views`, so that ngspice reads `views/.spiceinit` |
| working folder | a folder of your own that holds a link named `$root` to the repository |

ngspice does not expand environment variables in `.lib` or `.include`, so the deck names the
kit's files alone and `views/.spiceinit` puts the kit's model and standard-cell folders on the
search path, as the kit's own `.spiceinit` does. It writes `ihp-sg13g2` out instead of taking it
from `PDK`, which names another kit on some machines, and it sets one thread a run.

The macro loads its logic from `$ROOT/build/rtl/donacyc_cosim.vvp`. ngspice passes that path to
Icarus as it stands (in lower case), so it resolves through the `$root` link in the working
folder. Without the link d_cosim only warns, the logic never runs, and the deck stops with an
error after 70 us of simulation. The logic also appends its events to `logic.log` in the working
folder, so delete that file before each run.

```
make netlists rtl
mkdir -p build/views
cd build/views
ln -sfn ../.. '$root'
rm -f logic.log
SPICE_USERINIT_DIR=../../views ngspice -b ../../views/donacyc_tb.sp
```

The OTA and the capacitor pair come from their schematics here, while the benches of
`signoff/donacyc.toml` simulate them extracted. A run at tt on 2026-12-22 took 7.4 minutes of
CPU. The logic committed alpha 1.997533 and beta 0.999012 after two rounds, 29.05 us into the
run, and the deck printed the following.

```
donacyc_tb: input 0.1 V differential, ideal code 614.4
donacyc_tb: code 614 at 34.8336 us
```
