* cfia_testnet as xschem netlisted it (make cells) from the label-joined cells/cfia_testnet.sch at 1de201e, kept as the reference for the redrawn schematic
.subckt cfia_testnet VDD VSS INP_PAD INN_PAD TONE_P TONE_N VCM TEST PAD_REQ TONE_REQ SHORT_REQ INP INN
*.PININFO VDD:B VSS:B INP_PAD:B INN_PAD:B TONE_P:B TONE_N:B VCM:B TEST:I PAD_REQ:I TONE_REQ:I SHORT_REQ:I INP:B INN:B
XMPADP INP_PAD PAD_GATE_P INP VSS sg13_lv_nmos w=63u l=0.13u ng=7 m=1
XMPADN INN_PAD PAD_GATE_N INN VSS sg13_lv_nmos w=63u l=0.13u ng=7 m=1
XMTONEP TAP_P TONE_GATE INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMTONEN TAP_N TONE_GATE INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSHORTP VCM SHORT_GATE INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSHORTN VCM SHORT_GATE INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSHORTX INP SHORT_GATE INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPULL TEST VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 m=1
XMTESTN TEST_B TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMTESTP TEST_B TEST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPADEN1 PAD_ON_B PAD_REQ PAD_STACK1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPADEN2 PAD_STACK1 TEST_B PAD_STACK2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPADEN3 PAD_STACK2 TONE_OFF PAD_STACK3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPADEN4 PAD_STACK3 SHORT_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPADUP1 PAD_ON_B PAD_REQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPADUP2 PAD_ON_B TEST_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPADUP3 PAD_ON_B TONE_OFF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPADUP4 PAD_ON_B SHORT_OFF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMDRVPN PAD_GATE_P PAD_ON_B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMDRVPP PAD_GATE_P PAD_ON_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMDRVNN PAD_GATE_N PAD_ON_B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMDRVNP PAD_GATE_N PAD_ON_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMTONEEN1 TONE_ON_B TONE_REQ TONE_STACK1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMTONEEN2 TONE_STACK1 TEST TONE_STACK2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMTONEEN3 TONE_STACK2 PAD_P_OFF TONE_STACK3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMTONEEN4 TONE_STACK3 PAD_N_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMTONEUP1 TONE_ON_B TONE_REQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMTONEUP2 TONE_ON_B TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMTONEUP3 TONE_ON_B PAD_P_OFF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMTONEUP4 TONE_ON_B PAD_N_OFF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMDRVTONEN TONE_GATE TONE_ON_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMDRVTONEP TONE_GATE TONE_ON_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSHORTEN1 SHORT_ON_B SHORT_REQ SHORT_STACK1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSHORTEN2 SHORT_STACK1 TEST SHORT_STACK2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSHORTEN3 SHORT_STACK2 PAD_P_OFF SHORT_STACK3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSHORTEN4 SHORT_STACK3 PAD_N_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSHORTUP1 SHORT_ON_B SHORT_REQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMSHORTUP2 SHORT_ON_B TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMSHORTUP3 SHORT_ON_B PAD_P_OFF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMSHORTUP4 SHORT_ON_B PAD_N_OFF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMDRVSHORTN SHORT_GATE SHORT_ON_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMDRVSHORTP SHORT_GATE SHORT_ON_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSENSEPADPN PAD_P_OFF PAD_GATE_P VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSENSEPADPP PAD_P_OFF PAD_GATE_P VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMSENSEPADNN PAD_N_OFF PAD_GATE_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSENSEPADNP PAD_N_OFF PAD_GATE_N VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMSENSETONEN TONE_OFF TONE_GATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSENSETONEP TONE_OFF TONE_GATE VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMSENSESHORTN SHORT_OFF SHORT_GATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSENSESHORTP SHORT_OFF SHORT_GATE VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XRP1 TONE_P DIV_P1 VSS rppd w=2u l=7.45u m=1 b=0
XRP2 DIV_P1 DIV_P2 VSS rppd w=2u l=7.45u m=1 b=0
XRP3 DIV_P2 DIV_P3 VSS rppd w=2u l=7.45u m=1 b=0
XRP4 DIV_P3 DIV_P4 VSS rppd w=2u l=7.45u m=1 b=0
XRP5 DIV_P4 DIV_P5 VSS rppd w=2u l=7.45u m=1 b=0
XRP6 DIV_P5 DIV_P6 VSS rppd w=2u l=7.45u m=1 b=0
XRP7 DIV_P6 DIV_P7 VSS rppd w=2u l=7.45u m=1 b=0
XRP8 DIV_P7 DIV_P8 VSS rppd w=2u l=7.45u m=1 b=0
XRP9 DIV_P8 DIV_P9 VSS rppd w=2u l=7.45u m=1 b=0
XRP10 DIV_P9 DIV_P10 VSS rppd w=2u l=7.45u m=1 b=0
XRP11 DIV_P10 DIV_P11 VSS rppd w=2u l=7.45u m=1 b=0
XRP12 DIV_P11 DIV_P12 VSS rppd w=2u l=7.45u m=1 b=0
XRP13 DIV_P12 DIV_P13 VSS rppd w=2u l=7.45u m=1 b=0
XRP14 DIV_P13 DIV_P14 VSS rppd w=2u l=7.45u m=1 b=0
XRP15 DIV_P14 DIV_P15 VSS rppd w=2u l=7.45u m=1 b=0
XRP16 DIV_P15 DIV_P16 VSS rppd w=2u l=7.45u m=1 b=0
XRP17 DIV_P16 DIV_P17 VSS rppd w=2u l=7.45u m=1 b=0
XRP18 DIV_P17 DIV_P18 VSS rppd w=2u l=7.45u m=1 b=0
XRP19 DIV_P18 DIV_P19 VSS rppd w=2u l=7.45u m=1 b=0
XRP20 DIV_P19 DIV_P20 VSS rppd w=2u l=7.45u m=1 b=0
XRP21 DIV_P20 DIV_P21 VSS rppd w=2u l=7.45u m=1 b=0
XRP22 DIV_P21 DIV_P22 VSS rppd w=2u l=7.45u m=1 b=0
XRP23 DIV_P22 DIV_P23 VSS rppd w=2u l=7.45u m=1 b=0
XRP24 DIV_P23 DIV_P24 VSS rppd w=2u l=7.45u m=1 b=0
XRP25 DIV_P24 DIV_P25 VSS rppd w=2u l=7.45u m=1 b=0
XRP26 DIV_P25 DIV_P26 VSS rppd w=2u l=7.45u m=1 b=0
XRP27 DIV_P26 DIV_P27 VSS rppd w=2u l=7.45u m=1 b=0
XRP28 DIV_P27 DIV_P28 VSS rppd w=2u l=7.45u m=1 b=0
XRP29 DIV_P28 DIV_P29 VSS rppd w=2u l=7.45u m=1 b=0
XRP30 DIV_P29 DIV_P30 VSS rppd w=2u l=7.45u m=1 b=0
XRP31 DIV_P30 DIV_P31 VSS rppd w=2u l=7.45u m=1 b=0
XRP32 DIV_P31 DIV_P32 VSS rppd w=2u l=7.45u m=1 b=0
XRP33 DIV_P32 DIV_P33 VSS rppd w=2u l=7.45u m=1 b=0
XRP34 DIV_P33 DIV_P34 VSS rppd w=2u l=7.45u m=1 b=0
XRP35 DIV_P34 DIV_P35 VSS rppd w=2u l=7.45u m=1 b=0
XRP36 DIV_P35 DIV_P36 VSS rppd w=2u l=7.45u m=1 b=0
XRP37 DIV_P36 DIV_P37 VSS rppd w=2u l=7.45u m=1 b=0
XRP38 DIV_P37 DIV_P38 VSS rppd w=2u l=7.45u m=1 b=0
XRP39 DIV_P38 DIV_P39 VSS rppd w=2u l=7.45u m=1 b=0
XRP40 DIV_P39 DIV_P40 VSS rppd w=2u l=7.45u m=1 b=0
XRP41 DIV_P40 DIV_P41 VSS rppd w=2u l=7.45u m=1 b=0
XRP42 DIV_P41 DIV_P42 VSS rppd w=2u l=7.45u m=1 b=0
XRP43 DIV_P42 DIV_P43 VSS rppd w=2u l=7.45u m=1 b=0
XRP44 DIV_P43 DIV_P44 VSS rppd w=2u l=7.45u m=1 b=0
XRP45 DIV_P44 DIV_P45 VSS rppd w=2u l=7.45u m=1 b=0
XRP46 DIV_P45 DIV_P46 VSS rppd w=2u l=7.45u m=1 b=0
XRP47 DIV_P46 DIV_P47 VSS rppd w=2u l=7.45u m=1 b=0
XRP48 DIV_P47 DIV_P48 VSS rppd w=2u l=7.45u m=1 b=0
XRP49 DIV_P48 DIV_P49 VSS rppd w=2u l=7.45u m=1 b=0
XRP50 DIV_P49 DIV_P50 VSS rppd w=2u l=7.45u m=1 b=0
XRP51 DIV_P50 DIV_P51 VSS rppd w=2u l=7.45u m=1 b=0
XRP52 DIV_P51 DIV_P52 VSS rppd w=2u l=7.45u m=1 b=0
XRP53 DIV_P52 DIV_P53 VSS rppd w=2u l=7.45u m=1 b=0
XRP54 DIV_P53 DIV_P54 VSS rppd w=2u l=7.45u m=1 b=0
XRP55 DIV_P54 DIV_P55 VSS rppd w=2u l=7.45u m=1 b=0
XRP56 DIV_P55 DIV_P56 VSS rppd w=2u l=7.45u m=1 b=0
XRP57 DIV_P56 DIV_P57 VSS rppd w=2u l=7.45u m=1 b=0
XRP58 DIV_P57 DIV_P58 VSS rppd w=2u l=7.45u m=1 b=0
XRP59 DIV_P58 DIV_P59 VSS rppd w=2u l=7.45u m=1 b=0
XRP60 DIV_P59 DIV_P60 VSS rppd w=2u l=7.45u m=1 b=0
XRP61 DIV_P60 DIV_P61 VSS rppd w=2u l=7.45u m=1 b=0
XRP62 DIV_P61 DIV_P62 VSS rppd w=2u l=7.45u m=1 b=0
XRP63 DIV_P62 DIV_P63 VSS rppd w=2u l=7.45u m=1 b=0
XRP64 DIV_P63 DIV_P64 VSS rppd w=2u l=7.45u m=1 b=0
XRP65 DIV_P64 DIV_P65 VSS rppd w=2u l=7.45u m=1 b=0
XRP66 DIV_P65 DIV_P66 VSS rppd w=2u l=7.45u m=1 b=0
XRP67 DIV_P66 DIV_P67 VSS rppd w=2u l=7.45u m=1 b=0
XRP68 DIV_P67 DIV_P68 VSS rppd w=2u l=7.45u m=1 b=0
XRP69 DIV_P68 DIV_P69 VSS rppd w=2u l=7.45u m=1 b=0
XRP70 DIV_P69 DIV_P70 VSS rppd w=2u l=7.45u m=1 b=0
XRP71 DIV_P70 DIV_P71 VSS rppd w=2u l=7.45u m=1 b=0
XRP72 DIV_P71 DIV_P72 VSS rppd w=2u l=7.45u m=1 b=0
XRP73 DIV_P72 DIV_P73 VSS rppd w=2u l=7.45u m=1 b=0
XRP74 DIV_P73 DIV_P74 VSS rppd w=2u l=7.45u m=1 b=0
XRP75 DIV_P74 DIV_P75 VSS rppd w=2u l=7.45u m=1 b=0
XRP76 DIV_P75 DIV_P76 VSS rppd w=2u l=7.45u m=1 b=0
XRP77 DIV_P76 DIV_P77 VSS rppd w=2u l=7.45u m=1 b=0
XRP78 DIV_P77 DIV_P78 VSS rppd w=2u l=7.45u m=1 b=0
XRP79 DIV_P78 DIV_P79 VSS rppd w=2u l=7.45u m=1 b=0
XRP80 DIV_P79 DIV_P80 VSS rppd w=2u l=7.45u m=1 b=0
XRP81 DIV_P80 DIV_P81 VSS rppd w=2u l=7.45u m=1 b=0
XRP82 DIV_P81 DIV_P82 VSS rppd w=2u l=7.45u m=1 b=0
XRP83 DIV_P82 DIV_P83 VSS rppd w=2u l=7.45u m=1 b=0
XRP84 DIV_P83 DIV_P84 VSS rppd w=2u l=7.45u m=1 b=0
XRP85 DIV_P84 DIV_P85 VSS rppd w=2u l=7.45u m=1 b=0
XRP86 DIV_P85 DIV_P86 VSS rppd w=2u l=7.45u m=1 b=0
XRP87 DIV_P86 DIV_P87 VSS rppd w=2u l=7.45u m=1 b=0
XRP88 DIV_P87 DIV_P88 VSS rppd w=2u l=7.45u m=1 b=0
XRP89 DIV_P88 DIV_P89 VSS rppd w=2u l=7.45u m=1 b=0
XRP90 DIV_P89 DIV_P90 VSS rppd w=2u l=7.45u m=1 b=0
XRP91 DIV_P90 DIV_P91 VSS rppd w=2u l=7.45u m=1 b=0
XRP92 DIV_P91 DIV_P92 VSS rppd w=2u l=7.45u m=1 b=0
XRP93 DIV_P92 DIV_P93 VSS rppd w=2u l=7.45u m=1 b=0
XRP94 DIV_P93 DIV_P94 VSS rppd w=2u l=7.45u m=1 b=0
XRP95 DIV_P94 DIV_P95 VSS rppd w=2u l=7.45u m=1 b=0
XRP96 DIV_P95 DIV_P96 VSS rppd w=2u l=7.45u m=1 b=0
XRP97 DIV_P96 DIV_P97 VSS rppd w=2u l=7.45u m=1 b=0
XRP98 DIV_P97 DIV_P98 VSS rppd w=2u l=7.45u m=1 b=0
XRP99 DIV_P98 TAP_P VSS rppd w=2u l=7.45u m=1 b=0
XRP100 TAP_P VCM VSS rppd w=2u l=7.45u m=1 b=0
XRN1 TONE_N DIV_N1 VSS rppd w=2u l=7.45u m=1 b=0
XRN2 DIV_N1 DIV_N2 VSS rppd w=2u l=7.45u m=1 b=0
XRN3 DIV_N2 DIV_N3 VSS rppd w=2u l=7.45u m=1 b=0
XRN4 DIV_N3 DIV_N4 VSS rppd w=2u l=7.45u m=1 b=0
XRN5 DIV_N4 DIV_N5 VSS rppd w=2u l=7.45u m=1 b=0
XRN6 DIV_N5 DIV_N6 VSS rppd w=2u l=7.45u m=1 b=0
XRN7 DIV_N6 DIV_N7 VSS rppd w=2u l=7.45u m=1 b=0
XRN8 DIV_N7 DIV_N8 VSS rppd w=2u l=7.45u m=1 b=0
XRN9 DIV_N8 DIV_N9 VSS rppd w=2u l=7.45u m=1 b=0
XRN10 DIV_N9 DIV_N10 VSS rppd w=2u l=7.45u m=1 b=0
XRN11 DIV_N10 DIV_N11 VSS rppd w=2u l=7.45u m=1 b=0
XRN12 DIV_N11 DIV_N12 VSS rppd w=2u l=7.45u m=1 b=0
XRN13 DIV_N12 DIV_N13 VSS rppd w=2u l=7.45u m=1 b=0
XRN14 DIV_N13 DIV_N14 VSS rppd w=2u l=7.45u m=1 b=0
XRN15 DIV_N14 DIV_N15 VSS rppd w=2u l=7.45u m=1 b=0
XRN16 DIV_N15 DIV_N16 VSS rppd w=2u l=7.45u m=1 b=0
XRN17 DIV_N16 DIV_N17 VSS rppd w=2u l=7.45u m=1 b=0
XRN18 DIV_N17 DIV_N18 VSS rppd w=2u l=7.45u m=1 b=0
XRN19 DIV_N18 DIV_N19 VSS rppd w=2u l=7.45u m=1 b=0
XRN20 DIV_N19 DIV_N20 VSS rppd w=2u l=7.45u m=1 b=0
XRN21 DIV_N20 DIV_N21 VSS rppd w=2u l=7.45u m=1 b=0
XRN22 DIV_N21 DIV_N22 VSS rppd w=2u l=7.45u m=1 b=0
XRN23 DIV_N22 DIV_N23 VSS rppd w=2u l=7.45u m=1 b=0
XRN24 DIV_N23 DIV_N24 VSS rppd w=2u l=7.45u m=1 b=0
XRN25 DIV_N24 DIV_N25 VSS rppd w=2u l=7.45u m=1 b=0
XRN26 DIV_N25 DIV_N26 VSS rppd w=2u l=7.45u m=1 b=0
XRN27 DIV_N26 DIV_N27 VSS rppd w=2u l=7.45u m=1 b=0
XRN28 DIV_N27 DIV_N28 VSS rppd w=2u l=7.45u m=1 b=0
XRN29 DIV_N28 DIV_N29 VSS rppd w=2u l=7.45u m=1 b=0
XRN30 DIV_N29 DIV_N30 VSS rppd w=2u l=7.45u m=1 b=0
XRN31 DIV_N30 DIV_N31 VSS rppd w=2u l=7.45u m=1 b=0
XRN32 DIV_N31 DIV_N32 VSS rppd w=2u l=7.45u m=1 b=0
XRN33 DIV_N32 DIV_N33 VSS rppd w=2u l=7.45u m=1 b=0
XRN34 DIV_N33 DIV_N34 VSS rppd w=2u l=7.45u m=1 b=0
XRN35 DIV_N34 DIV_N35 VSS rppd w=2u l=7.45u m=1 b=0
XRN36 DIV_N35 DIV_N36 VSS rppd w=2u l=7.45u m=1 b=0
XRN37 DIV_N36 DIV_N37 VSS rppd w=2u l=7.45u m=1 b=0
XRN38 DIV_N37 DIV_N38 VSS rppd w=2u l=7.45u m=1 b=0
XRN39 DIV_N38 DIV_N39 VSS rppd w=2u l=7.45u m=1 b=0
XRN40 DIV_N39 DIV_N40 VSS rppd w=2u l=7.45u m=1 b=0
XRN41 DIV_N40 DIV_N41 VSS rppd w=2u l=7.45u m=1 b=0
XRN42 DIV_N41 DIV_N42 VSS rppd w=2u l=7.45u m=1 b=0
XRN43 DIV_N42 DIV_N43 VSS rppd w=2u l=7.45u m=1 b=0
XRN44 DIV_N43 DIV_N44 VSS rppd w=2u l=7.45u m=1 b=0
XRN45 DIV_N44 DIV_N45 VSS rppd w=2u l=7.45u m=1 b=0
XRN46 DIV_N45 DIV_N46 VSS rppd w=2u l=7.45u m=1 b=0
XRN47 DIV_N46 DIV_N47 VSS rppd w=2u l=7.45u m=1 b=0
XRN48 DIV_N47 DIV_N48 VSS rppd w=2u l=7.45u m=1 b=0
XRN49 DIV_N48 DIV_N49 VSS rppd w=2u l=7.45u m=1 b=0
XRN50 DIV_N49 DIV_N50 VSS rppd w=2u l=7.45u m=1 b=0
XRN51 DIV_N50 DIV_N51 VSS rppd w=2u l=7.45u m=1 b=0
XRN52 DIV_N51 DIV_N52 VSS rppd w=2u l=7.45u m=1 b=0
XRN53 DIV_N52 DIV_N53 VSS rppd w=2u l=7.45u m=1 b=0
XRN54 DIV_N53 DIV_N54 VSS rppd w=2u l=7.45u m=1 b=0
XRN55 DIV_N54 DIV_N55 VSS rppd w=2u l=7.45u m=1 b=0
XRN56 DIV_N55 DIV_N56 VSS rppd w=2u l=7.45u m=1 b=0
XRN57 DIV_N56 DIV_N57 VSS rppd w=2u l=7.45u m=1 b=0
XRN58 DIV_N57 DIV_N58 VSS rppd w=2u l=7.45u m=1 b=0
XRN59 DIV_N58 DIV_N59 VSS rppd w=2u l=7.45u m=1 b=0
XRN60 DIV_N59 DIV_N60 VSS rppd w=2u l=7.45u m=1 b=0
XRN61 DIV_N60 DIV_N61 VSS rppd w=2u l=7.45u m=1 b=0
XRN62 DIV_N61 DIV_N62 VSS rppd w=2u l=7.45u m=1 b=0
XRN63 DIV_N62 DIV_N63 VSS rppd w=2u l=7.45u m=1 b=0
XRN64 DIV_N63 DIV_N64 VSS rppd w=2u l=7.45u m=1 b=0
XRN65 DIV_N64 DIV_N65 VSS rppd w=2u l=7.45u m=1 b=0
XRN66 DIV_N65 DIV_N66 VSS rppd w=2u l=7.45u m=1 b=0
XRN67 DIV_N66 DIV_N67 VSS rppd w=2u l=7.45u m=1 b=0
XRN68 DIV_N67 DIV_N68 VSS rppd w=2u l=7.45u m=1 b=0
XRN69 DIV_N68 DIV_N69 VSS rppd w=2u l=7.45u m=1 b=0
XRN70 DIV_N69 DIV_N70 VSS rppd w=2u l=7.45u m=1 b=0
XRN71 DIV_N70 DIV_N71 VSS rppd w=2u l=7.45u m=1 b=0
XRN72 DIV_N71 DIV_N72 VSS rppd w=2u l=7.45u m=1 b=0
XRN73 DIV_N72 DIV_N73 VSS rppd w=2u l=7.45u m=1 b=0
XRN74 DIV_N73 DIV_N74 VSS rppd w=2u l=7.45u m=1 b=0
XRN75 DIV_N74 DIV_N75 VSS rppd w=2u l=7.45u m=1 b=0
XRN76 DIV_N75 DIV_N76 VSS rppd w=2u l=7.45u m=1 b=0
XRN77 DIV_N76 DIV_N77 VSS rppd w=2u l=7.45u m=1 b=0
XRN78 DIV_N77 DIV_N78 VSS rppd w=2u l=7.45u m=1 b=0
XRN79 DIV_N78 DIV_N79 VSS rppd w=2u l=7.45u m=1 b=0
XRN80 DIV_N79 DIV_N80 VSS rppd w=2u l=7.45u m=1 b=0
XRN81 DIV_N80 DIV_N81 VSS rppd w=2u l=7.45u m=1 b=0
XRN82 DIV_N81 DIV_N82 VSS rppd w=2u l=7.45u m=1 b=0
XRN83 DIV_N82 DIV_N83 VSS rppd w=2u l=7.45u m=1 b=0
XRN84 DIV_N83 DIV_N84 VSS rppd w=2u l=7.45u m=1 b=0
XRN85 DIV_N84 DIV_N85 VSS rppd w=2u l=7.45u m=1 b=0
XRN86 DIV_N85 DIV_N86 VSS rppd w=2u l=7.45u m=1 b=0
XRN87 DIV_N86 DIV_N87 VSS rppd w=2u l=7.45u m=1 b=0
XRN88 DIV_N87 DIV_N88 VSS rppd w=2u l=7.45u m=1 b=0
XRN89 DIV_N88 DIV_N89 VSS rppd w=2u l=7.45u m=1 b=0
XRN90 DIV_N89 DIV_N90 VSS rppd w=2u l=7.45u m=1 b=0
XRN91 DIV_N90 DIV_N91 VSS rppd w=2u l=7.45u m=1 b=0
XRN92 DIV_N91 DIV_N92 VSS rppd w=2u l=7.45u m=1 b=0
XRN93 DIV_N92 DIV_N93 VSS rppd w=2u l=7.45u m=1 b=0
XRN94 DIV_N93 DIV_N94 VSS rppd w=2u l=7.45u m=1 b=0
XRN95 DIV_N94 DIV_N95 VSS rppd w=2u l=7.45u m=1 b=0
XRN96 DIV_N95 DIV_N96 VSS rppd w=2u l=7.45u m=1 b=0
XRN97 DIV_N96 DIV_N97 VSS rppd w=2u l=7.45u m=1 b=0
XRN98 DIV_N97 DIV_N98 VSS rppd w=2u l=7.45u m=1 b=0
XRN99 DIV_N98 TAP_N VSS rppd w=2u l=7.45u m=1 b=0
XRN100 TAP_N VCM VSS rppd w=2u l=7.45u m=1 b=0
.ends
