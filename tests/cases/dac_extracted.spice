* tinsel_dac, extracted by Magic
.subckt tinsel_dac vcc vss vbn drvp drvn ioutp ioutn
X0 coln vcc ioutn vss sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X1 colp vcc ioutp vss sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X2 tail vbn vss vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X3 ioutn vcc coln vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X4 ioutp vcc colp vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
XQB coln drvn tail vss npn13g2 nx=1
XQA colp drvp tail vss npn13g2 nx=1
Cw0 coln colp 7.143e-17
Cw1 coln drvn 5.474e-17
Cw2 coln drvp 1.1116e-16
Cw3 coln ioutn 9.6128e-16
Cw4 coln ioutp 2.98e-18
Cw5 coln tail 1.97171e-15
Cw6 coln vbn 2.032e-17
Cw7 coln vcc 1.8019e-16
Cw8 coln vss 2.64196e-15
Cw9 colp drvp 1.0534e-16
Cw10 colp ioutp 8.7234e-16
Cw11 colp tail 1.9949e-16
Cw12 colp vcc 5.5747e-16
Cw13 colp vss 2.0209e-15
Cw14 drvn drvp 1.52e-18
Cw15 drvn ioutn 2.59e-18
Cw16 drvn tail 8.6728e-16
Cw17 drvn vbn 2.00147e-15
Cw18 drvn vss 1.53629e-15
Cw19 drvp ioutn 2.1172e-16
Cw20 drvp tail 7.5661e-16
Cw21 drvp vcc 8.2013e-16
Cw22 drvp vss 2.09436e-15
Cw23 ioutn vcc 1.8938e-16
Cw24 ioutn vss 8.6485e-16
Cw25 ioutp vcc 2.6065e-16
Cw26 ioutp vss 3.2044e-16
Cw27 tail vbn 4.8743e-16
Cw28 tail vcc 4.79e-18
Cw29 tail vss 3.05676e-15
Cw30 vbn vcc 1.487e-17
Cw31 vbn vss 1.20711e-15
Cw32 vcc vss 2.93761e-15
.ends tinsel_dac
