.model dac8model dac8 rtop=78913.3 rbot=78989.8 rbypass=916.092 ctop=3.39851e-13 cfb=5.99538e-14 cnet=3.15992e-14 rlad=78959.8 cunit=5.59664e-14 clad=6.90087e-16 weight0=0.00390717 weight1=0.00781305 weight2=0.0156242 weight3=0.0312448 weight4=0.062483 weight5=0.124953 weight6=0.249885 weight7=0.49976 qch=6.29416e-15 cgs=1.31104e-14 cgb=2.33135e-13 vos=-0.0004595 itail=1.25082e-05 gm1=0.000115596 gm1_low=0.00012593 lambda_pair=0.148218 c1=5.01388e-12 v1q=0.45587 cc=2.8424e-12 rz=5169.55 rz_low=5702.3 ic=2.8518 npair=1.3 ctail=1.30632e-13 vsat_pair=0.0655217 vsd_ref=0.49012 lambda_tail=0.226311 vsat_tail=0.084946 vsg_offset=0.83034 vsg_slope=-0.170968 vsrc_mid=0.29954 d2q=0.466993 vtm=0.0341584 cm=2.04888e-12 clmm=0.391811 cgd6=2.05073e-13 i7=3.50842e-05 clm7=0.204895 gm6=0.00118836 gm6_low=0.001268 r2=39365.9 vmid=0.599081 c2=2.01101e-12 c2_low=1.71648e-12 vsat6=0.0313141 vsat7=0.1 vlow=0.0751514 rclamp=309.015 tdelay=5.878e-08 tbias=2.2803e-08 c2x=8.57724e-13 c1_depth=0.285186 c1_knee=0.4 c1_width=0.098822
