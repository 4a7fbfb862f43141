waidrive core_zout: differential output impedance of the drawn core alone

.include circuit/bias.spice
.include benches/supply.inc

* BIAS
XBIAS ibias vbn vbp vcg vcn vcp vbuf vdac vbs vdd 0 bias

* FEEDBACK PAIR AS A DIODE
* The FVF loop of the macro sets 64 uA in M5 and M6. Here each cascoded pair is closed as a
* diode and fed that current, so the K = 11 mirror gives the outputs their rest current.
IFBP xp 0 64u
RFBP xp 0 10meg    ; output resistance of the bench sink
IFBN xn 0 64u
RFBN xn 0 10meg

* CORE
* the common-mode loop and follower A1 closed as in the macro, with no servo on bp and bn
XDUT xp xn xp xn outp outn vcm vcmc vcmc bp bp bn vcp vcn vbuf vdd 0 waidrive_core

* TEST CURRENT
ITP 0 outp dc 0 ac 1
ITN 0 outn dc 0 ac 1 180

* OPERATING-POINT GUESS
.nodeset v(outp)=1.32 v(outn)=1.32

.control
set num_threads=1
op
let outp_v = v(outp)
let outn_v = v(outn)
print outp_v outn_v
ac lin 1 80k 80k
let zout_80k_kohm = mag(v(outp)-v(outn))/1e3
print zout_80k_kohm
ac lin 1 500k 500k
let zout_kohm = mag(v(outp)-v(outn))/1e3
print zout_kohm
.endc
.end
