* Written by doc/dac3/nodesets.py from build/nodesets/spec/dac3_nodes/tt_temp_27.0/nodes.txt
* Starting guesses for the operating points of dac3_core (Xcore) and dac3_bias (Xbias), element 0 at +1, tt and 27 C
.nodeset v(vbn)=0.774938
.nodeset v(vbp)=0.381231
.nodeset v(vcn)=0.981582
.nodeset v(vcp)=0.25882
.nodeset v(xbias.da)=0.428848
.nodeset v(xbias.kick)=0.000250682
.nodeset v(xbias.n4)=0.297418
.nodeset v(xbias.net_4_875_5_97)=0.0180539
.nodeset v(xbias.net_4_875_8_81)=0.038741
.nodeset v(xbias.net_4_875_11_65)=0.0635978
.nodeset v(xbias.net_4_875_14_49)=0.0963945
.nodeset v(xbias.net_9_75_5_97)=0.0180539
.nodeset v(xbias.net_9_75_8_81)=0.038741
.nodeset v(xbias.net_9_75_11_65)=0.0635978
.nodeset v(xbias.net_9_75_14_49)=0.0963945
.nodeset v(xbias.net_14_625_5_97)=0.0196482
.nodeset v(xbias.net_14_625_8_81)=0.0424892
.nodeset v(xbias.net_14_625_11_65)=0.0706877
.nodeset v(xbias.net_14_625_14_49)=0.11046
.nodeset v(xbias.net_19_5_5_97)=0.0196482
.nodeset v(xbias.net_19_5_8_81)=0.0424892
.nodeset v(xbias.net_19_5_11_65)=0.0706877
.nodeset v(xbias.net_19_5_14_49)=0.11046
.nodeset v(xbias.net_24_375_5_97)=0.0196482
.nodeset v(xbias.net_24_375_8_81)=0.0424892
.nodeset v(xbias.net_24_375_11_65)=0.0706877
.nodeset v(xbias.net_24_375_14_49)=0.11046
.nodeset v(xbias.net_29_435_27_7)=1.60762
.nodeset v(xbias.net_29_435_30_54)=1.67426
.nodeset v(xbias.net_29_435_33_38)=1.72358
.nodeset v(xbias.net_29_435_36_22)=1.76441
.nodeset v(xbias.net_34_31_27_7)=1.60764
.nodeset v(xbias.net_34_31_30_54)=1.67427
.nodeset v(xbias.net_34_31_33_38)=1.72358
.nodeset v(xbias.net_34_31_36_22)=1.76441
.nodeset v(xbias.net_39_185_27_7)=1.60764
.nodeset v(xbias.net_39_185_30_54)=1.67427
.nodeset v(xbias.net_39_185_33_38)=1.72358
.nodeset v(xbias.net_39_185_36_22)=1.76441
.nodeset v(xbias.net_44_06_27_7)=1.60762
.nodeset v(xbias.net_44_06_30_54)=1.67426
.nodeset v(xbias.net_44_06_33_38)=1.72358
.nodeset v(xbias.net_44_06_36_22)=1.76441
.nodeset v(xbias.net_48_935_27_7)=1.60762
.nodeset v(xbias.net_48_935_30_54)=1.67426
.nodeset v(xbias.net_48_935_33_38)=1.72358
.nodeset v(xbias.net_48_935_36_22)=1.76441
.nodeset v(xbias.net_53_81_27_7)=1.60764
.nodeset v(xbias.net_53_81_30_54)=1.67427
.nodeset v(xbias.net_53_81_33_38)=1.72358
.nodeset v(xbias.net_53_81_36_22)=1.76441
.nodeset v(xbias.net_70_765_38_32)=0.556598
.nodeset v(xbias.net_71_465_30_11)=0.513783
.nodeset v(xbias.net_72_165_38_32)=0.470967
.nodeset v(xbias.net_72_865_30_11)=0.428152
.nodeset v(xbias.net_73_565_38_32)=0.385337
.nodeset v(xbias.net_74_265_30_11)=0.342522
.nodeset v(xbias.net_74_965_38_32)=0.299706
.nodeset v(xbias.net_75_665_30_11)=0.256891
.nodeset v(xbias.net_76_365_38_32)=0.214076
.nodeset v(xbias.net_77_065_30_11)=0.171261
.nodeset v(xbias.net_77_765_38_32)=0.128446
.nodeset v(xbias.net_78_465_30_11)=0.0856304
.nodeset v(xbias.net_79_165_38_32)=0.0428152
.nodeset v(xbias.nmirror_nmirror_2_c5_1)=0.0195824
.nodeset v(xbias.nmirror_nmirror_2_c5_2)=0.0423332
.nodeset v(xbias.nmirror_nmirror_2_c5_3)=0.0703873
.nodeset v(xbias.nmirror_nmirror_2_c5_4)=0.109832
.nodeset v(xbias.nmirror_nmirror_3_c6_1)=5.01041e-05
.nodeset v(xbias.nmirror_nmirror_3_c6_2)=0.000100224
.nodeset v(xbias.nmirror_nmirror_3_c6_3)=0.000150361
.nodeset v(xbias.nmirror_nmirror_3_c6_4)=0.000200513
.nodeset v(xbias.p1)=1.4231
.nodeset v(xbias.p3)=1.4235
.nodeset v(xbias.pmirror_pmirror_2_c6_1)=1.60449
.nodeset v(xbias.pmirror_pmirror_2_c6_2)=1.6727
.nodeset v(xbias.pmirror_pmirror_2_c6_3)=1.72274
.nodeset v(xbias.pmirror_pmirror_2_c6_4)=1.76405
.nodeset v(xbias.tail)=0.153935
.nodeset v(xbias.untied_substrate)=0
.nodeset v(xbias.vcn_replica_vcn_replica_0_c0_1)=0.0225708
.nodeset v(xbias.vcn_replica_vcn_replica_0_c0_2)=0.046904
.nodeset v(xbias.vcn_replica_vcn_replica_0_c0_3)=0.0735005
.nodeset v(xbias.vcn_replica_vcn_replica_0_c0_4)=0.103154
.nodeset v(xbias.vcn_replica_vcn_replica_0_c0_5)=0.137261
.nodeset v(xbias.vcn_replica_vcn_replica_0_c0_6)=0.17873
.nodeset v(xbias.vcn_replica_vcn_replica_0_c0_7)=0.235987
.nodeset v(xbias.vcp_replica_vcp_replica_0_c0_1)=1.55976
.nodeset v(xbias.vcp_replica_vcp_replica_0_c0_2)=1.66139
.nodeset v(xbias.vcp_replica_vcp_replica_0_c0_3)=1.73706
.nodeset v(xbias.vx)=0.599413
.nodeset v(xcore.ncas0)=0.877645
.nodeset v(xcore.ncas1)=0.877645
.nodeset v(xcore.ncas2)=0.877645
.nodeset v(xcore.ncas3)=0.877645
.nodeset v(xcore.ncas4)=0.877645
.nodeset v(xcore.ncas5)=0.877645
.nodeset v(xcore.ncas6)=0.877645
.nodeset v(xcore.nsrc0)=0.298955
.nodeset v(xcore.nsrc1)=0.298955
.nodeset v(xcore.nsrc2)=0.298955
.nodeset v(xcore.nsrc3)=0.298955
.nodeset v(xcore.nsrc4)=0.298955
.nodeset v(xcore.nsrc5)=0.298955
.nodeset v(xcore.nsrc6)=0.298955
.nodeset v(xcore.pcas0)=0.973725
.nodeset v(xcore.pcas1)=0.973725
.nodeset v(xcore.pcas2)=0.973725
.nodeset v(xcore.pcas3)=0.973725
.nodeset v(xcore.pcas4)=0.973725
.nodeset v(xcore.pcas5)=0.973725
.nodeset v(xcore.pcas6)=0.973725
.nodeset v(xcore.psrc0)=1.42331
.nodeset v(xcore.psrc1)=1.42331
.nodeset v(xcore.psrc2)=1.42331
.nodeset v(xcore.psrc3)=1.42331
.nodeset v(xcore.psrc4)=1.42331
.nodeset v(xcore.psrc5)=1.42331
.nodeset v(xcore.psrc6)=1.42331
