.subckt out_stage xp xn vfp vfn outp outn vcmc vcp vcn vdd vss

* FEEDBACK PAIR
* one mirror unit each, 200 um2 at L 1.2 um to hold the K mirror offset near 2 uA
XM5 dp vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6    ; gm/ID 10 at 64 uA, 32 um fingers, each within 20 um of a well tap
XM6 dn vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6

* MIRROR OUTPUTS
* eleven units a side, K = 11; separate instances so that every unit draws its own mismatch
XM7A ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7B ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7C ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7D ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7E ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7F ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7G ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7H ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7I ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7J ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM7K ep vfp vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8A en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8B en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8C en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8D en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8E en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8F en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8G en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8H en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8I en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8J en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6
XM8K en vfn vdd vdd sg13_hv_pmos w=192u l=1.2u ng=6

* PMOS CASCODES
* M3 holds the drain of M5 where M9 holds the drain of M7, so the mirror sees equal Vds
XM3 xp vcp dp vdd sg13_hv_pmos w=48u l=0.5u ng=2    ; gm/ID 12 at 64 uA, Vdsat under 0.2 V
XM4 xn vcp dn vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9A outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9B outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9C outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9D outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9E outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9F outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9G outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9H outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9I outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9J outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM9K outp vcp ep vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10A outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10B outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10C outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10D outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10E outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10F outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10G outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10H outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10I outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10J outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2
XM10K outn vcp en vdd sg13_hv_pmos w=48u l=0.5u ng=2

* NMOS CASCODES
* L 1 um for the cascode gain that the output resistance needs, at 1.05 V of Vgs
XM13A outp vcn sp vss sg13_hv_nmos w=200u l=1u ng=4    ; 176 uA, gm/ID 14
XM13B outp vcn sp vss sg13_hv_nmos w=200u l=1u ng=4
XM13C outp vcn sp vss sg13_hv_nmos w=200u l=1u ng=4
XM13D outp vcn sp vss sg13_hv_nmos w=200u l=1u ng=4
XM14A outn vcn sn vss sg13_hv_nmos w=200u l=1u ng=4    ; 176 uA, gm/ID 14
XM14B outn vcn sn vss sg13_hv_nmos w=200u l=1u ng=4
XM14C outn vcn sn vss sg13_hv_nmos w=200u l=1u ng=4
XM14D outn vcn sn vss sg13_hv_nmos w=200u l=1u ng=4

* CASCODE GATE HOLD
* Cgd of the M13 and M14 units couples the output common mode onto vcn, which the bias diode
* holds only through its 1/gm. The sinks then follow the outputs with a phase lead, and the
* common-mode output impedance gains 20 to 30 degrees of extra lag near 300 kHz.
XCVCN1 vcn vss cap_cmim w=58u l=58u    ; 5 pF, drawn over the M11 array
XCVCN2 vcn vss cap_cmim w=58u l=58u    ; 10 pF in all: 5 pF alone left the floor near 51 degrees at ff_hot

* OUTPUT SINKS
* fixed part 664 uA from the replica line vbr. Weak inversion (gm/ID 18) and L 3 um let M11
* run at 0.25 V with its offset near 0.8 uA; the area sits on the source of M13, not on the output
XM11A sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4    ; 66.4 uA, 112.5 um fingers keep the extracted netlist short
XM11B sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM11C sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM11D sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM11E sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM11F sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM11G sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM11H sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM11I sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM11J sp vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM12A sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4    ; 66.4 uA
XM12B sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM12C sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM12D sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM12E sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM12F sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM12G sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM12H sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM12I sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4
XM12J sn vbr vss vss sg13_hv_nmos w=450u l=3u ng=4

* REPLICA OF K TIMES I0
* A quarter-size copy of M5 and of M6, each cascoded like M5, carries (I5 + I6)/4 = I0/2,
* in which the signal cancels. Taking I0 from the feedback pair itself keeps the bias units
* of M17 and M19 out of the common-mode error, which a separate replica would add at the ratio of K.
XMQ5 qp vfp vdd vdd sg13_hv_pmos w=48u l=1.2u ng=2     ; M5 density at 16 uA
XMQ6 qn vfn vdd vdd sg13_hv_pmos w=48u l=1.2u ng=2
XMQ3 vbr vcp qp vdd sg13_hv_pmos w=12u l=0.5u          ; M3 density, so the copies see the Vsd of M5
XMQ4 vbr vcp qn vdd sg13_hv_pmos w=12u l=0.5u
* wide-swing stack at the densities of M13 and M11, so the replica M11 sits at 0.25 V like the sinks
XMR13 vbr vcn rs vss sg13_hv_nmos w=36.4u l=1u ng=1    ; 32 uA
XMR11 rs vbr vss vss sg13_hv_nmos w=217u l=3u ng=2     ; 4500 um / 20.75, so 664 uA in the sinks

* COMMON-MODE PART
* eight double vcmc units a side, 40 uA at rest and 0 to 80 uA over the range of cm_amp
XM11C1 sp vcmc vss vss sg13_hv_nmos w=4u l=2u
XM11C2 sp vcmc vss vss sg13_hv_nmos w=4u l=2u
XM11C3 sp vcmc vss vss sg13_hv_nmos w=4u l=2u
XM11C4 sp vcmc vss vss sg13_hv_nmos w=4u l=2u
XM11C5 sp vcmc vss vss sg13_hv_nmos w=4u l=2u
XM11C6 sp vcmc vss vss sg13_hv_nmos w=4u l=2u
XM11C7 sp vcmc vss vss sg13_hv_nmos w=4u l=2u
XM11C8 sp vcmc vss vss sg13_hv_nmos w=4u l=2u
XM12C1 sn vcmc vss vss sg13_hv_nmos w=4u l=2u
XM12C2 sn vcmc vss vss sg13_hv_nmos w=4u l=2u
XM12C3 sn vcmc vss vss sg13_hv_nmos w=4u l=2u
XM12C4 sn vcmc vss vss sg13_hv_nmos w=4u l=2u
XM12C5 sn vcmc vss vss sg13_hv_nmos w=4u l=2u
XM12C6 sn vcmc vss vss sg13_hv_nmos w=4u l=2u
XM12C7 sn vcmc vss vss sg13_hv_nmos w=4u l=2u
XM12C8 sn vcmc vss vss sg13_hv_nmos w=4u l=2u

* RDM
* 1 MOhm of rhigh across the outputs bounds the dc differential voltage behind the blocking capacitors
XRDMA outp rdm1 vss rhigh w=0.5u l=84.5u
XRDMB rdm1 rdm2 vss rhigh w=0.5u l=84.5u
XRDMC rdm2 rdm3 vss rhigh w=0.5u l=84.5u
XRDMD rdm3 outn vss rhigh w=0.5u l=84.5u

.ends out_stage
