# sasskinlog

sasskinlog is the skin-conductance channel of a wearable electrodermal-activity chip, in SKY130 with 1.8 V devices. A transimpedance amplifier turns the skin current into a voltage, a storage capacitor samples it, and a serial passive switched-capacitor cell shares the stored charge with a dosing capacitor of 1/50 of the storage until the stored voltage falls below 16 mV. The number of shares is an 8-bit logarithmic code with a 2.00% step of conductance from 2 to 50 uS.

The channel is being built. `signoff/pending` lists every row of the specification and every part that is not met or not built yet, and CI prints it.

## Tools

The project needs these tools on PATH: `xschem`, `ngspice` (with XSPICE d_cosim), `iverilog`/`vvp` and `signoff`, with the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

    make test        # netlists, logic, unit tests, signoff run on every configuration, open items
    .ci/run          # the same from a clean state, as CI runs it
