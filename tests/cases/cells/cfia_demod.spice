* cfia_demod as written by hand before it was drawn, kept as the reference for its schematic
.subckt cfia_demod VDD VSS OUTP OUTN VCM VBN VBP DEMOD LO_I LO_IB LO_Q LO_QB IOUTP IOUTN QOUTP QOUTN
XMB1 PB VBN BS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XMB2 BS DEMOD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMB3 PB PB VDD VDD sg13_lv_pmos w=40u l=3u ng=4 m=1
XMB4 PB DEMOD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMB5 DEMODB DEMOD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMB6 DEMODB DEMOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRINIP1 OUTP IRP1 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINIP2 IRP1 IRP2 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINIP3 IRP2 IRP3 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINIP4 IRP3 IRP4 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINIP5 IRP4 IRP5 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINIP6 IRP5 IAP VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRININ1 OUTN IRN1 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRININ2 IRN1 IRN2 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRININ3 IRN2 IRN3 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRININ4 IRN3 IRN4 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRININ5 IRN4 IRN5 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRININ6 IRN5 IAN VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XSI1 IVGN LO_I IAP VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XSI2 IVGP LO_I IAN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XSI3 IVGP LO_IB IAP VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XSI4 IVGN LO_IB IAN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XRFIP1 IOUTP IFP1 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIP2 IFP1 IFP2 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIP3 IFP2 IFP3 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIP4 IFP3 IFP4 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIP5 IFP4 IFP5 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIP6 IFP5 IVGP VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XCFIP IOUTP IVGP cap_cmim w=66.5e-6 l=66.5e-6 m=1
XRFIN1 IOUTN IFN1 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIN2 IFN1 IFN2 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIN3 IFN2 IFN3 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIN4 IFN3 IFN4 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIN5 IFN4 IFN5 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFIN6 IFN5 IVGN VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XCFIN IOUTN IVGN cap_cmim w=66.5e-6 l=66.5e-6 m=1
XRLIP IVGP IGP VSS rsil w=1e-6 l=1e-6 m=1 b=0
XRLIN IVGN IGN VSS rsil w=1e-6 l=1e-6 m=1 b=0
XMI1 IDN IGP ITAIL ITAIL sg13_lv_pmos w=10u l=1u ng=2 m=1
XMI2 IDP IGN ITAIL ITAIL sg13_lv_pmos w=10u l=1u ng=2 m=1
XMI3 IDN ICMC VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMI4 IDP ICMC VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMI5 IOUTN IDN VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XMI6 IOUTP IDP VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XMI7 IOUTN VBP IHN VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XMI8 IOUTP VBP IHP VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XMI9 IHN DEMODB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMI10 IHP DEMODB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMI11 ITAIL PB VDD VDD sg13_lv_pmos w=40u l=3u ng=4 m=1
XRZIN IDN IZN VSS rppd w=0.5e-6 l=27e-6 m=1 b=0
XCCIN IZN IOUTN cap_cmim w=18.25e-6 l=18.25e-6 m=1
XRZIP IDP IZP VSS rppd w=0.5e-6 l=27e-6 m=1 b=0
XCCIP IZP IOUTP cap_cmim w=18.25e-6 l=18.25e-6 m=1
XMI12 ICT PB VDD VDD sg13_lv_pmos w=40u l=3u ng=4 m=1
XMI13 ICMC IGP ICT ICT sg13_lv_pmos w=5u l=1u ng=1 m=1
XMI14 ICMC IGN ICT ICT sg13_lv_pmos w=5u l=1u ng=1 m=1
XMI15 ICMR VCM ICT ICT sg13_lv_pmos w=5u l=1u ng=1 m=1
XMI16 ICMR VCM ICT ICT sg13_lv_pmos w=5u l=1u ng=1 m=1
XMI17 ICMC ICMC VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMI18 ICMR ICMR VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMI19 IDN DEMODB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI20 IDP DEMODB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI21 IOUTP DEMODB VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMI22 IOUTN DEMODB VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRINQP1 OUTP QRP1 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQP2 QRP1 QRP2 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQP3 QRP2 QRP3 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQP4 QRP3 QRP4 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQP5 QRP4 QRP5 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQP6 QRP5 QAP VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQN1 OUTN QRN1 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQN2 QRN1 QRN2 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQN3 QRN2 QRN3 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQN4 QRN3 QRN4 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQN5 QRN4 QRN5 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRINQN6 QRN5 QAN VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XSQ1 QVGN LO_Q QAP VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XSQ2 QVGP LO_Q QAN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XSQ3 QVGP LO_QB QAP VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XSQ4 QVGN LO_QB QAN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XRFQP1 QOUTP QFP1 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQP2 QFP1 QFP2 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQP3 QFP2 QFP3 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQP4 QFP3 QFP4 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQP5 QFP4 QFP5 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQP6 QFP5 QVGP VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XCFQP QOUTP QVGP cap_cmim w=66.5e-6 l=66.5e-6 m=1
XRFQN1 QOUTN QFN1 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQN2 QFN1 QFN2 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQN3 QFN2 QFN3 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQN4 QFN3 QFN4 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQN5 QFN4 QFN5 VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRFQN6 QFN5 QVGN VSS rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XCFQN QOUTN QVGN cap_cmim w=66.5e-6 l=66.5e-6 m=1
XRLQP QVGP QGP VSS rsil w=1e-6 l=1e-6 m=1 b=0
XRLQN QVGN QGN VSS rsil w=1e-6 l=1e-6 m=1 b=0
XMQ1 QDN QGP QTAIL QTAIL sg13_lv_pmos w=10u l=1u ng=2 m=1
XMQ2 QDP QGN QTAIL QTAIL sg13_lv_pmos w=10u l=1u ng=2 m=1
XMQ3 QDN QCMC VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMQ4 QDP QCMC VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMQ5 QOUTN QDN VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XMQ6 QOUTP QDP VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XMQ7 QOUTN VBP QHN VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XMQ8 QOUTP VBP QHP VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
XMQ9 QHN DEMODB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMQ10 QHP DEMODB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMQ11 QTAIL PB VDD VDD sg13_lv_pmos w=40u l=3u ng=4 m=1
XRZQN QDN QZN VSS rppd w=0.5e-6 l=27e-6 m=1 b=0
XCCQN QZN QOUTN cap_cmim w=18.25e-6 l=18.25e-6 m=1
XRZQP QDP QZP VSS rppd w=0.5e-6 l=27e-6 m=1 b=0
XCCQP QZP QOUTP cap_cmim w=18.25e-6 l=18.25e-6 m=1
XMQ12 QCT PB VDD VDD sg13_lv_pmos w=40u l=3u ng=4 m=1
XMQ13 QCMC QGP QCT QCT sg13_lv_pmos w=5u l=1u ng=1 m=1
XMQ14 QCMC QGN QCT QCT sg13_lv_pmos w=5u l=1u ng=1 m=1
XMQ15 QCMR VCM QCT QCT sg13_lv_pmos w=5u l=1u ng=1 m=1
XMQ16 QCMR VCM QCT QCT sg13_lv_pmos w=5u l=1u ng=1 m=1
XMQ17 QCMC QCMC VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMQ18 QCMR QCMR VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMQ19 QDN DEMODB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ20 QDP DEMODB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ21 QOUTP DEMODB VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQ22 QOUTN DEMODB VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
