# snlink13

snlink13 is a cell kit in IHP SG13G2 for the transmit side of a detector read-out link that works in a radiation field. Release 1 holds TSPC dividers and a 2/3 prescaler, Release 2 a voltage-mode HBT output driver after "A Low Power 10 Gbps Voltage Mode Output Driver with Good Return Loss Performance", and Release 3 a demonstrator block that chains them. Only the kit under `$PDK_ROOT/ihp-sg13g2` is used.

The Release 1 cells are double-height row cells on our own site, `sn13_dh` (0.48 by 7.56 um, in lef/sn13_site.lef). VSS runs on both outer rails and VDD in the middle, so a cell spans two rows of the kit's CoreSite and abuts the kit's cells in both. Every cell carries its own substrate and well ties, so no tap cell is needed.

Each layout is drawn by hand in Magic (mag/), each schematic is written as CDL (cdl/), and every other view is written by batch scripts from those two sources. The committed LEF, Liberty and Verilog views are checked against freshly built ones on every run.

## Cells

| cell | function | area | state |
|---|---|---|---|
| sn_tspcdiv2_x1 | TSPC divide-by-2, 10 fF load, 7 sites | 25.40 um² | layout, LEF, Verilog, drawn checks passing |

Everything else in the plan is listed, with its reason, in signoff/pending.

## Tools

- Magic 8.3, ngspice 45, KLayout with its Python module, Tcl 8.6 with tcltest, GNU make
- the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk)
- `signoff`, the project's sign-off command, which runs the kit's DRC, Magic and Netgen LVS, extraction, abutment, LEF, Liberty and specification checks. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending.

## Use

    make          # builds every view from source
    make check    # runs the tests and signoff on every configuration

`make views` copies the rebuilt LEF into lef/ after a layout change. `make sizing` reruns the schematic-level sizing sweep of the x1 divider (doc/sizing.md).
