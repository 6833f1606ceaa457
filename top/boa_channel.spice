* boa_channel recording channel top

* channel, the drawn macro's netlist
.subckt boa_channel VDD VSS INP INN OUT VREF IBIAS
xbias VDD VSS IBIAS PBT PBL NCAS PCAS ISRV PACT boa_bias
xls VDD VSS INP INN LSP LSN IBIAS boa_ls
xcore TAIL LSP LSN OUTA X NCAS VSS boa_core
xfold VDD TAIL OUTA X PBT PCAS boa_fold
xcs VDD VSS X Y PBL XREF TRIM boa_cs
xservo VDD VSS OUT VREF X X XREF TRIM PBL ISRV PACT boa_servo
xbuf VDD VSS Y OUT IBIAS boa_buf
.ends boa_channel

* the same channel with each servo's sense input on its own port
* SENSE feeds the Y servo in place of OUT, and XSENSE the X servo in place of X.
.subckt boa_channel_loop VDD VSS INP INN OUT SENSE X XSENSE VREF IBIAS
xbias VDD VSS IBIAS PBT PBL NCAS PCAS ISRV PACT boa_bias
xls VDD VSS INP INN LSP LSN IBIAS boa_ls
xcore TAIL LSP LSN OUTA X NCAS VSS boa_core
xfold VDD TAIL OUTA X PBT PCAS boa_fold
xcs VDD VSS X Y PBL XREF TRIM boa_cs
xservo VDD VSS SENSE VREF X XSENSE XREF TRIM PBL ISRV PACT boa_servo
xbuf VDD VSS Y OUT IBIAS boa_buf
.ends boa_channel_loop
