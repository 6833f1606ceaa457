* boa_array4 four-channel array top

* one channel tile on the shared lines
* Each tile has its own servo lines and Y-load line, from the shared
* reference on IBIAS and the shared tail line PBT.
.subckt boa_tile VDD VSS INP INN OUT VREF IBIAS PBT NCAS PCAS
xbias VDD VSS IBIAS PBT PBL ISRV PACT boa_bias_tile
xls VDD VSS INP INN LSP LSN IBIAS boa_ls
xcore TAIL LSP LSN OUTA X NCAS VSS boa_core
xfold VDD TAIL OUTA X PBT PCAS boa_fold
xcs VDD VSS X Y PBL XREF TRIM boa_cs
xservo VDD VSS OUT VREF X X XREF TRIM PBL ISRV PACT boa_servo
xbuf VDD VSS Y OUT IBIAS boa_buf
.ends boa_tile

* four tiles, the shared bias, the multiplexer, the ADC driver and the sequencer
* The sequencer is its routed gate netlist, build/boa_seq.spice from make flow,
* whose ports come in the order that the flow writes them.
.subckt boa_array4 VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N VREF IBIAS ADC CLK RST_N EN CH0 CH1 SAMPLE
xshared VDD VSS IBIAS PBT NCAS PCAS boa_bias_shared
xtile0 VDD VSS IN0P IN0N OUT0 VREF IBIAS PBT NCAS PCAS boa_tile
xtile1 VDD VSS IN1P IN1N OUT1 VREF IBIAS PBT NCAS PCAS boa_tile
xtile2 VDD VSS IN2P IN2N OUT2 VREF IBIAS PBT NCAS PCAS boa_tile
xtile3 VDD VSS IN3P IN3N OUT3 VREF IBIAS PBT NCAS PCAS boa_tile
xmux VDD VSS OUT0 OUT1 OUT2 OUT3 SEL0 SEL1 SEL2 SEL3 AIN boa_mux
xdrv VDD VSS AIN ADC PBT PCAS boa_drv
xseq CLK EN RST_N SAMPLE VSS VDD CH0 CH1 SEL0 SEL1 SEL2 SEL3 boa_seq
.ends boa_array4
