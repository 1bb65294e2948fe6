dly delay at one code and band
.include header.spice
.include cells.spice

* code 0 to 127, half band when half is 1
.param code=64 half=0
.param period={1.25n*(1+half)}
.option rshunt=1e12

* supply net named apart from the vdd parameter
vcore vcore 0 {vdd}

* strobe from a gate-sized inverter
vstrobe strobe 0 pulse({vdd} 0 100p 40p 40p {period/2-40p} {period})
XMPD in strobe vcore vcore sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMND in strobe 0 0 sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u

Xdly in out band
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31
+ u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47
+ u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63
+ u64 u65 u66 u67 u68 u69 u70 u71 u72 u73 u74 u75 u76 u77 u78 u79
+ u80 u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94 u95
+ u96 u97 u98 u99 u100 u101 u102 u103 u104 u105 u106 u107 u108 u109 u110 u111
+ u112 u113 u114 u115 u116 u117 u118 u119 u120 u121 u122 u123 u124 u125 u126 u127
+ vcore 0 dly
cload out 0 10f

* thermometer code and band
vband band 0 {half*vdd}
vu0 u0 0 {code>0 ? vdd : 0}
vu1 u1 0 {code>1 ? vdd : 0}
vu2 u2 0 {code>2 ? vdd : 0}
vu3 u3 0 {code>3 ? vdd : 0}
vu4 u4 0 {code>4 ? vdd : 0}
vu5 u5 0 {code>5 ? vdd : 0}
vu6 u6 0 {code>6 ? vdd : 0}
vu7 u7 0 {code>7 ? vdd : 0}
vu8 u8 0 {code>8 ? vdd : 0}
vu9 u9 0 {code>9 ? vdd : 0}
vu10 u10 0 {code>10 ? vdd : 0}
vu11 u11 0 {code>11 ? vdd : 0}
vu12 u12 0 {code>12 ? vdd : 0}
vu13 u13 0 {code>13 ? vdd : 0}
vu14 u14 0 {code>14 ? vdd : 0}
vu15 u15 0 {code>15 ? vdd : 0}
vu16 u16 0 {code>16 ? vdd : 0}
vu17 u17 0 {code>17 ? vdd : 0}
vu18 u18 0 {code>18 ? vdd : 0}
vu19 u19 0 {code>19 ? vdd : 0}
vu20 u20 0 {code>20 ? vdd : 0}
vu21 u21 0 {code>21 ? vdd : 0}
vu22 u22 0 {code>22 ? vdd : 0}
vu23 u23 0 {code>23 ? vdd : 0}
vu24 u24 0 {code>24 ? vdd : 0}
vu25 u25 0 {code>25 ? vdd : 0}
vu26 u26 0 {code>26 ? vdd : 0}
vu27 u27 0 {code>27 ? vdd : 0}
vu28 u28 0 {code>28 ? vdd : 0}
vu29 u29 0 {code>29 ? vdd : 0}
vu30 u30 0 {code>30 ? vdd : 0}
vu31 u31 0 {code>31 ? vdd : 0}
vu32 u32 0 {code>32 ? vdd : 0}
vu33 u33 0 {code>33 ? vdd : 0}
vu34 u34 0 {code>34 ? vdd : 0}
vu35 u35 0 {code>35 ? vdd : 0}
vu36 u36 0 {code>36 ? vdd : 0}
vu37 u37 0 {code>37 ? vdd : 0}
vu38 u38 0 {code>38 ? vdd : 0}
vu39 u39 0 {code>39 ? vdd : 0}
vu40 u40 0 {code>40 ? vdd : 0}
vu41 u41 0 {code>41 ? vdd : 0}
vu42 u42 0 {code>42 ? vdd : 0}
vu43 u43 0 {code>43 ? vdd : 0}
vu44 u44 0 {code>44 ? vdd : 0}
vu45 u45 0 {code>45 ? vdd : 0}
vu46 u46 0 {code>46 ? vdd : 0}
vu47 u47 0 {code>47 ? vdd : 0}
vu48 u48 0 {code>48 ? vdd : 0}
vu49 u49 0 {code>49 ? vdd : 0}
vu50 u50 0 {code>50 ? vdd : 0}
vu51 u51 0 {code>51 ? vdd : 0}
vu52 u52 0 {code>52 ? vdd : 0}
vu53 u53 0 {code>53 ? vdd : 0}
vu54 u54 0 {code>54 ? vdd : 0}
vu55 u55 0 {code>55 ? vdd : 0}
vu56 u56 0 {code>56 ? vdd : 0}
vu57 u57 0 {code>57 ? vdd : 0}
vu58 u58 0 {code>58 ? vdd : 0}
vu59 u59 0 {code>59 ? vdd : 0}
vu60 u60 0 {code>60 ? vdd : 0}
vu61 u61 0 {code>61 ? vdd : 0}
vu62 u62 0 {code>62 ? vdd : 0}
vu63 u63 0 {code>63 ? vdd : 0}
vu64 u64 0 {code>64 ? vdd : 0}
vu65 u65 0 {code>65 ? vdd : 0}
vu66 u66 0 {code>66 ? vdd : 0}
vu67 u67 0 {code>67 ? vdd : 0}
vu68 u68 0 {code>68 ? vdd : 0}
vu69 u69 0 {code>69 ? vdd : 0}
vu70 u70 0 {code>70 ? vdd : 0}
vu71 u71 0 {code>71 ? vdd : 0}
vu72 u72 0 {code>72 ? vdd : 0}
vu73 u73 0 {code>73 ? vdd : 0}
vu74 u74 0 {code>74 ? vdd : 0}
vu75 u75 0 {code>75 ? vdd : 0}
vu76 u76 0 {code>76 ? vdd : 0}
vu77 u77 0 {code>77 ? vdd : 0}
vu78 u78 0 {code>78 ? vdd : 0}
vu79 u79 0 {code>79 ? vdd : 0}
vu80 u80 0 {code>80 ? vdd : 0}
vu81 u81 0 {code>81 ? vdd : 0}
vu82 u82 0 {code>82 ? vdd : 0}
vu83 u83 0 {code>83 ? vdd : 0}
vu84 u84 0 {code>84 ? vdd : 0}
vu85 u85 0 {code>85 ? vdd : 0}
vu86 u86 0 {code>86 ? vdd : 0}
vu87 u87 0 {code>87 ? vdd : 0}
vu88 u88 0 {code>88 ? vdd : 0}
vu89 u89 0 {code>89 ? vdd : 0}
vu90 u90 0 {code>90 ? vdd : 0}
vu91 u91 0 {code>91 ? vdd : 0}
vu92 u92 0 {code>92 ? vdd : 0}
vu93 u93 0 {code>93 ? vdd : 0}
vu94 u94 0 {code>94 ? vdd : 0}
vu95 u95 0 {code>95 ? vdd : 0}
vu96 u96 0 {code>96 ? vdd : 0}
vu97 u97 0 {code>97 ? vdd : 0}
vu98 u98 0 {code>98 ? vdd : 0}
vu99 u99 0 {code>99 ? vdd : 0}
vu100 u100 0 {code>100 ? vdd : 0}
vu101 u101 0 {code>101 ? vdd : 0}
vu102 u102 0 {code>102 ? vdd : 0}
vu103 u103 0 {code>103 ? vdd : 0}
vu104 u104 0 {code>104 ? vdd : 0}
vu105 u105 0 {code>105 ? vdd : 0}
vu106 u106 0 {code>106 ? vdd : 0}
vu107 u107 0 {code>107 ? vdd : 0}
vu108 u108 0 {code>108 ? vdd : 0}
vu109 u109 0 {code>109 ? vdd : 0}
vu110 u110 0 {code>110 ? vdd : 0}
vu111 u111 0 {code>111 ? vdd : 0}
vu112 u112 0 {code>112 ? vdd : 0}
vu113 u113 0 {code>113 ? vdd : 0}
vu114 u114 0 {code>114 ? vdd : 0}
vu115 u115 0 {code>115 ? vdd : 0}
vu116 u116 0 {code>116 ? vdd : 0}
vu117 u117 0 {code>117 ? vdd : 0}
vu118 u118 0 {code>118 ? vdd : 0}
vu119 u119 0 {code>119 ? vdd : 0}
vu120 u120 0 {code>120 ? vdd : 0}
vu121 u121 0 {code>121 ? vdd : 0}
vu122 u122 0 {code>122 ? vdd : 0}
vu123 u123 0 {code>123 ? vdd : 0}
vu124 u124 0 {code>124 ? vdd : 0}
vu125 u125 0 {code>125 ? vdd : 0}
vu126 u126 0 {code>126 ? vdd : 0}
vu127 u127 0 {code>127 ? vdd : 0}

* long enough for the falling edge at code 0 at the hot slow end (2.4 ns of delay)
.tran 10p {100p+period+2*(2.5n+code*16p)*(1+half)}

* second edges, after one full strobe period
.meas tran dly_rise_delay trig v(in) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran dly_fall_delay trig v(in) val={vdd/2} fall=2 targ v(out) val={vdd/2} fall=2
.end
