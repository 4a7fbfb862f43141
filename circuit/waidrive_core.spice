* WAIDRIVE CORE
* The drawn cell: out_stage with Rdm, the followers A1 and A2, cm_sense and A3, with the ends of
* the common-mode loop and of buffer A1 brought out for the stability benches, and bn for the servo.
* Its children stay schematic, one block a file. It holds no estimated wire loads: the extraction
* of its layout (layout/core.py) gives the wiring capacitance.
.include out_stage.spice
.include cm_buffer.spice
.include cm_sense.spice
.include cm_amp.spice

.subckt waidrive_core xp xn vfp vfn outp outn vcm vcmc_amp vcmc_sink a1_inn bp bn vcp vcn vbuf vdd vss
XOUT xp xn vfp vfn outp outn vcmc_sink vcp vcn vdd vss out_stage
XA1 outp a1_inn bp vbuf vdd vss cm_buffer
XA2 outn bn bn vbuf vdd vss cm_buffer
XSENSE bp bn mid vss cm_sense
XA3 mid vcm vcmc_amp vbuf vdd vss cm_amp
.ends waidrive_core
