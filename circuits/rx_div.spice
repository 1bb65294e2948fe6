.subckt rx_div_cinv a y on onb vdd vss
* two-high stacks at twice minimum width
XMP1 p a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMP2 y onb p vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN2 y on n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN1 n a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
.ends

.subckt rx_div clk_r clk_f rst rclk vdd vss
* rstb, one gate to drive
XMP1 rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN1 rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* johnson counter on clk_f rising, reset to a=1 b=0
* Reset acts on the master nodes, which float while clk_f is high, so rst
* must only be high while the strobe is parked with clk_r low and clk_f high.
* The reset devices only hold floating nodes and are near minimum width.
XAM bb ma clk_r clk_f vdd vss rx_div_cinv
XAS ma a clk_f clk_r vdd vss rx_div_cinv
XMN2 ma rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XBM a mb clk_r clk_f vdd vss rx_div_cinv
XBS mb b clk_f clk_r vdd vss rx_div_cinv
XMP2 mb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP3 bb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN3 bb b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output flop, rclk high for the clk_f period after state a=0 b=0
* clocked nor as its master, three-high pmos stack
XMP4 mc1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP5 mc2 b mc1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP6 mc clk_f mc2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN4 mc clk_r mcn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN5 mcn a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN6 mcn b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN7 mc rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCS mc sc clk_f clk_r vdd vss rx_div_cinv
* output driver, 2 deser4 enables, the byte logic and about 15 fF of wire
* Kept small on purpose: the extra delay is hold margin for the enable latch
* of the deser4 clocked by clk_r, which closes on the same edge.
XMP7 rclk sc vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN8 rclk sc vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wire loads
Ccw_clk_r clk_r vss 3f
Ccw_clk_f clk_f vss 3f
Ccw_rst rst vss 2f
Ccw_rclk rclk vss 15f
.ends
