* amidband_nssar converter top: analog half, SAR logic and estimated wire loads

.subckt nssar VINP VINN VREFP VREFN CLK RST_N
+ DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] DVALID VDD VSS
XANALOG VINP VINN VREFP VREFN CLK CLKI CMP CLKC
+ TRACK PRESET SHARE INTRST
+ UPP[8] UPP[7] UPP[6] UPP[5] UPP[4] UPP[3] UPP[2] UPP[1] UPP[0]
+ DNP[8] DNP[7] DNP[6] DNP[5] DNP[4] DNP[3] DNP[2] DNP[1] DNP[0]
+ UPN[8] UPN[7] UPN[6] UPN[5] UPN[4] UPN[3] UPN[2] UPN[1] UPN[0]
+ DNN[8] DNN[7] DNN[6] DNN[5] DNN[4] DNN[3] DNN[2] DNN[1] DNN[0]
+ DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] DVALID VDD VSS nssar_analog
XLOGIC CLKI RST_N CMP CLKC
+ TRACK PRESET SHARE INTRST
+ UPP[8] UPP[7] UPP[6] UPP[5] UPP[4] UPP[3] UPP[2] UPP[1] UPP[0]
+ DNP[8] DNP[7] DNP[6] DNP[5] DNP[4] DNP[3] DNP[2] DNP[1] DNP[0]
+ UPN[8] UPN[7] UPN[6] UPN[5] UPN[4] UPN[3] UPN[2] UPN[1] UPN[0]
+ DNN[8] DNN[7] DNN[6] DNN[5] DNN[4] DNN[3] DNN[2] DNN[1] DNN[0]
+ DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] DVALID VDD VSS nssar_logic
.ends nssar

* The analog blocks, the clock input buffer and the wire loads of every net between them and
* the logic. The power bench places this and nssar_logic side by side to split the supply.
.subckt nssar_analog VINP VINN VREFP VREFN CLK CLKI CMP CLKC
+ TRACK PRESET SHARE INTRST
+ UPP[8] UPP[7] UPP[6] UPP[5] UPP[4] UPP[3] UPP[2] UPP[1] UPP[0]
+ DNP[8] DNP[7] DNP[6] DNP[5] DNP[4] DNP[3] DNP[2] DNP[1] DNP[0]
+ UPN[8] UPN[7] UPN[6] UPN[5] UPN[4] UPN[3] UPN[2] UPN[1] UPN[0]
+ DNN[8] DNN[7] DNN[6] DNN[5] DNN[4] DNN[3] DNN[2] DNN[1] DNN[0]
+ DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] DVALID VDD VSS
* clock input buffer
XCLKBUF CLKI CLK VDD VSS sg13g2_buf_4

* input switches
XBOOTP VINP BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0 TRACK VDD VSS nssar_bootstrap
XBOOTN VINN BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0 TRACK VDD VSS nssar_bootstrap

* capacitive DACs
XDACP TOPP BPP8 BPP7 BPP6 BPP5 BPP4 BPP3 BPP2 BPP1 BPP0
+ UPP[8] UPP[7] UPP[6] UPP[5] UPP[4] UPP[3] UPP[2] UPP[1] UPP[0]
+ DNP[8] DNP[7] DNP[6] DNP[5] DNP[4] DNP[3] DNP[2] DNP[1] DNP[0]
+ PRESET VREFP VREFN VDD VSS nssar_dac
XDACN TOPN BPN8 BPN7 BPN6 BPN5 BPN4 BPN3 BPN2 BPN1 BPN0
+ UPN[8] UPN[7] UPN[6] UPN[5] UPN[4] UPN[3] UPN[2] UPN[1] UPN[0]
+ DNN[8] DNN[7] DNN[6] DNN[5] DNN[4] DNN[3] DNN[2] DNN[1] DNN[0]
+ PRESET VREFP VREFN VDD VSS nssar_dac

* drawn core: comparator and integrator network
XCORE TOPP TOPN INTP INTN SHARE INTRST CLKC CMP VREFP VDD VSS nssar_core

* Estimated wire loads to VSS. Metal2/3 routing is taken at 0.2 fF/um.
* top plates: 40 um from the array's centre to the core
CWTOPP TOPP VSS 8f
CWTOPN TOPN VSS 8f
* bottom plates: finger and driver to the bit's units, half the array span for the MSB
CWBPP8 BPP8 VSS 20f
CWBPN8 BPN8 VSS 20f
CWBPP7 BPP7 VSS 12f
CWBPN7 BPN7 VSS 12f
CWBPP6 BPP6 VSS 8f
CWBPN6 BPN6 VSS 8f
* comparator clock and decision: 60 um from the logic to the core
CWCLKC CLKC VSS 12f
CWCMP CMP VSS 12f
* sampling controls span both arrays: 150 um each
CWTRACK TRACK VSS 30f
CWPRESET PRESET VSS 30f
* share and integrator preset: 60 um to the core
CWSHARE SHARE VSS 12f
CWINTRST INTRST VSS 12f
* clock input: 50 um from the pin to the buffer
CWCLK CLK VSS 10f
* driver controls: 60 um each from the logic to the arrays
CWUPP8 UPP[8] VSS 12f
CWUPP7 UPP[7] VSS 12f
CWUPP6 UPP[6] VSS 12f
CWUPP5 UPP[5] VSS 12f
CWUPP4 UPP[4] VSS 12f
CWUPP3 UPP[3] VSS 12f
CWUPP2 UPP[2] VSS 12f
CWUPP1 UPP[1] VSS 12f
CWUPP0 UPP[0] VSS 12f
CWDNP8 DNP[8] VSS 12f
CWDNP7 DNP[7] VSS 12f
CWDNP6 DNP[6] VSS 12f
CWDNP5 DNP[5] VSS 12f
CWDNP4 DNP[4] VSS 12f
CWDNP3 DNP[3] VSS 12f
CWDNP2 DNP[2] VSS 12f
CWDNP1 DNP[1] VSS 12f
CWDNP0 DNP[0] VSS 12f
CWUPN8 UPN[8] VSS 12f
CWUPN7 UPN[7] VSS 12f
CWUPN6 UPN[6] VSS 12f
CWUPN5 UPN[5] VSS 12f
CWUPN4 UPN[4] VSS 12f
CWUPN3 UPN[3] VSS 12f
CWUPN2 UPN[2] VSS 12f
CWUPN1 UPN[1] VSS 12f
CWUPN0 UPN[0] VSS 12f
CWDNN8 DNN[8] VSS 12f
CWDNN7 DNN[7] VSS 12f
CWDNN6 DNN[6] VSS 12f
CWDNN5 DNN[5] VSS 12f
CWDNN4 DNN[4] VSS 12f
CWDNN3 DNN[3] VSS 12f
CWDNN2 DNN[2] VSS 12f
CWDNN1 DNN[1] VSS 12f
CWDNN0 DNN[0] VSS 12f
* outputs: 100 um to the macro edge
CWDOUT7 DOUT[7] VSS 20f
CWDOUT6 DOUT[6] VSS 20f
CWDOUT5 DOUT[5] VSS 20f
CWDOUT4 DOUT[4] VSS 20f
CWDOUT3 DOUT[3] VSS 20f
CWDOUT2 DOUT[2] VSS 20f
CWDOUT1 DOUT[1] VSS 20f
CWDOUT0 DOUT[0] VSS 20f
CWDVALID DVALID VSS 20f
.ends nssar_analog
