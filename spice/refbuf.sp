* ---------------------------------------------------------------------------
* refbuf.sp: donau-refbuf top level, reference and core
* ---------------------------------------------------------------------------

* FB tied to VOUT here: the unity-gain loop closes one level above the drawn core
.subckt refbuf VIN VOUT PD AVDD AVSS
XI IREF PD AVDD AVSS refbuf_ibias
XC VIN VOUT VOUT IREF PD AVDD AVSS refbuf_core
.ends refbuf
