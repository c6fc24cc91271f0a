* ---------------------------------------------------------------------------
* refbuf.sp: donau-refbuf top level, reference and core
* ---------------------------------------------------------------------------

* FB tied to VOUT here: the unity-gain loop closes one level above the drawn core.
* VIREF reads IREF for the benches; this level is never extracted, so the name holds.
.subckt refbuf VIN VOUT PD LP AVDD AVSS
XI    IREFI PD LP AVDD AVSS refbuf_ibias
VIREF IREFI IREF 0
XC    VIN VOUT VOUT IREF PD LP AVDD AVSS refbuf_core
.ends refbuf
