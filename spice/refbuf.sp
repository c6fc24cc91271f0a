* refbuf: donau-refbuf top level (hand-written): the bias reference and the core.
* The core's FB pin is tied to VOUT here, closing the unity-gain loop.
.subckt refbuf VIN VOUT PD AVDD AVSS
XI IREF PD AVDD AVSS refbuf_ibias
XC VIN VOUT VOUT IREF PD AVDD AVSS refbuf_core
.ends refbuf
