* ---------------------------------------------------------------------------
* refbuf_macro.sp: donau-refbuf as one macro, the drawn blocks and their wiring
* ---------------------------------------------------------------------------
* FB is tied to VOUT here, as in spice/refbuf.sp: the loop senses VOUT at the macro's pin.

.subckt refbuf_macro VIN VOUT RUN LP DVDD AVDD AVSS

* ---- level shifters: RUN to PD (OUT), LP to LPA (OUTB); both default to PD high, LPA low
XLSR RUN PD   RUNB DVDD AVDD AVSS refbuf_ls
XLSL LP  LPN  LPA  DVDD AVDD AVSS refbuf_ls

* ---- reference and buffer
XI   IREF PD LPA AVDD AVSS refbuf_ibias
XC   VIN VOUT VOUT IREF PD LPA AVDD AVSS refbuf_core

.ends refbuf_macro
