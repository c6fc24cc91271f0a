* ---------------------------------------------------------------------------
* refbuf_ls.sp: level shifter, run at DVDD to PD at AVDD
* ---------------------------------------------------------------------------
* Junction areas: the kit's defaults (as = 0, computed from w and ng).

.subckt refbuf_ls IN OUT OUTB DVDD AVDD AVSS

* ---- complement of IN, DVDD side
* Thin oxide only here: these devices see DVDD and the gates of XMN1, XMN2, never AVDD.
XMNI INB IN   AVSS AVSS sg13_lv_nmos w=0.74u l=0.13u  ; the kit's inv_1
XMPI INB IN   DVDD DVDD sg13_lv_pmos w=1.12u l=0.13u  ; the kit's inv_1

* ---- latch, A high is power-down, B high is run
XMN1 A   IN   AVSS AVSS sg13_hv_nmos w=4u    l=0.45u  ; over 90 uA at 1.08 V, ss: 2.8 times XMP1 or more
XMN2 B   INB  AVSS AVSS sg13_hv_nmos w=8u    l=0.45u  ; twice XMN1, since XMP2 is the stronger load
XMP1 A   B    AVDD AVDD sg13_hv_pmos w=0.5u  l=1u     ; weak: raises A only after B has fallen, off the OUT path
XMP2 B   A    AVDD AVDD sg13_hv_pmos w=1u    l=0.5u   ; raises B on the run edge, on the OUT path
XMN3 B   A    AVSS AVSS sg13_hv_nmos w=0.5u  l=1u     ; holds B low while A is high and no input drives

* ---- default to power-down
* With DVDD absent both inputs are low and the latch is undriven. XMW1-3 then raise A, and
* XMN3 turns the latch over to power-down, which holds with no static current. The pull
* conducts only while running, where XMN1 holds A low.
XMW1 A   AVSS W1   AVDD sg13_hv_pmos w=0.15u l=100u   ; narrowest width: little channel charge on A
XMW2 W1  AVSS W2   AVDD sg13_hv_pmos w=0.15u l=100u   ; three in series: about 60 nA while running
XMW3 W2  AVSS AVDD AVDD sg13_hv_pmos w=0.15u l=100u   ; as XMW1
XCA  AVDD A   AVDD AVDD sg13_hv_pmos w=1u    l=1u     ; MOS capacitor: A follows a fast AVDD ramp
XCB  AVSS B   AVSS AVSS sg13_hv_nmos w=1u    l=1u     ; MOS capacitor: B stays low on the ramp

* ---- outputs
XMPO OUT  B   AVDD AVDD sg13_hv_pmos w=4u    l=0.5u   ; PD gates of the reference and the core
XMNO OUT  B   AVSS AVSS sg13_hv_nmos w=2u    l=0.5u   ; half XMPO: about equal edges into PD
XMPB OUTB A   AVDD AVDD sg13_hv_pmos w=1u    l=0.5u   ; no load in the buffer
XMNB OUTB A   AVSS AVSS sg13_hv_nmos w=0.5u  l=0.5u   ; half XMPB

.ends refbuf_ls
