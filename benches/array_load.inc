* capacitances that the extracted array puts on the leaves a bench composes
* PROVISIONAL hand estimates, to be written from the extracted array by its generator

* VDDA to everything: wires, idle rings, tile gates and trees
.param c_vdda = 3p

* control lines, each its wire and every input on it
.param c_power = 15f
.param c_run = 200f
.param c_row0 = 40f
.param c_row1 = 40f
.param c_row2 = 75f
.param c_row3 = 75f
.param c_column0 = 90f
.param c_column1 = 90f
.param c_column2 = 90f
.param c_column3 = 90f
.param c_column4 = 90f
.param c_column5 = 90f
.param c_column6 = 90f
.param c_column7 = 90f
.param c_column8 = 60f
.param c_column9 = 60f
.param c_column10 = 60f
.param c_column11 = 60f
.param c_column12 = 60f
.param c_column13 = 60f
.param c_column14 = 60f
.param c_column15 = 60f
.param c_column16 = 60f
.param c_column17 = 60f
.param c_column18 = 60f
.param c_column19 = 60f
.param c_column20 = 60f
.param c_column21 = 60f
.param c_column22 = 60f
.param c_column23 = 60f

* wires alone between leaves
.param w_tap0 = 1f w_en0 = 1f w_gated0 = 20f
.param w_tap1 = 1f w_en1 = 1f w_gated1 = 20f
.param w_tap2 = 1f w_en2 = 1f w_gated2 = 20f
.param w_tap3 = 1f w_en3 = 1f w_gated3 = 20f
.param w_tap4 = 1f w_en4 = 1f w_gated4 = 20f
.param w_tap5 = 1f w_en5 = 1f w_gated5 = 20f
.param w_tap6 = 1f w_en6 = 1f w_gated6 = 20f
.param w_tap7 = 1f w_en7 = 1f w_gated7 = 20f
.param w_tap8 = 1f w_en8 = 1f w_gated8 = 20f
.param w_tap9 = 1f w_en9 = 1f w_gated9 = 20f
.param w_tap10 = 1f w_en10 = 1f w_gated10 = 20f
.param w_tap11 = 1f w_en11 = 1f w_gated11 = 20f
.param w_tap12 = 1f w_en12 = 1f w_gated12 = 20f
.param w_tap13 = 1f w_en13 = 1f w_gated13 = 20f
.param w_tap14 = 1f w_en14 = 1f w_gated14 = 20f
.param w_tap15 = 1f w_en15 = 1f w_gated15 = 20f
.param w_tap16 = 1f w_en16 = 1f w_gated16 = 20f
.param w_tap17 = 1f w_en17 = 1f w_gated17 = 20f
.param w_tap18 = 1f w_en18 = 1f w_gated18 = 20f
.param w_tap19 = 1f w_en19 = 1f w_gated19 = 20f
.param w_tap20 = 1f w_en20 = 1f w_gated20 = 20f
.param w_tap21 = 1f w_en21 = 1f w_gated21 = 20f
.param w_tap22 = 1f w_en22 = 1f w_gated22 = 20f
.param w_tap23 = 1f w_en23 = 1f w_gated23 = 20f
.param w_tap24 = 1f w_en24 = 1f w_gated24 = 20f
.param w_tap25 = 1f w_en25 = 1f w_gated25 = 20f
.param w_tap26 = 1f w_en26 = 1f w_gated26 = 20f
.param w_tap27 = 1f w_en27 = 1f w_gated27 = 20f
.param w_tap28 = 1f w_en28 = 1f w_gated28 = 20f
.param w_tap29 = 1f w_en29 = 1f w_gated29 = 20f
.param w_tap30 = 1f w_en30 = 1f w_gated30 = 20f
.param w_tap31 = 1f w_en31 = 1f w_gated31 = 20f
.param w_tap32 = 1f w_en32 = 1f w_gated32 = 20f
.param w_tap33 = 1f w_en33 = 1f w_gated33 = 20f
.param w_tap34 = 1f w_en34 = 1f w_gated34 = 20f
.param w_tap35 = 1f w_en35 = 1f w_gated35 = 20f
.param w_tap36 = 1f w_en36 = 1f w_gated36 = 20f
.param w_tap37 = 1f w_en37 = 1f w_gated37 = 20f
.param w_tap38 = 1f w_en38 = 1f w_gated38 = 20f
.param w_tap39 = 1f w_en39 = 1f w_gated39 = 20f
.param w_tap40 = 1f w_en40 = 1f w_gated40 = 20f
.param w_tap41 = 1f w_en41 = 1f w_gated41 = 20f
.param w_tap42 = 1f w_en42 = 1f w_gated42 = 20f
.param w_tap43 = 1f w_en43 = 1f w_gated43 = 20f
.param w_tap44 = 1f w_en44 = 1f w_gated44 = 20f
.param w_tap45 = 1f w_en45 = 1f w_gated45 = 20f
.param w_tap46 = 1f w_en46 = 1f w_gated46 = 20f
.param w_tap47 = 1f w_en47 = 1f w_gated47 = 20f
.param w_tap48 = 1f w_en48 = 1f w_gated48 = 20f
.param w_tap49 = 1f w_en49 = 1f w_gated49 = 20f
.param w_tap50 = 1f w_en50 = 1f w_gated50 = 20f
.param w_tap51 = 1f w_en51 = 1f w_gated51 = 20f
.param w_tap52 = 1f w_en52 = 1f w_gated52 = 20f
.param w_tap53 = 1f w_en53 = 1f w_gated53 = 20f
.param w_tap54 = 1f w_en54 = 1f w_gated54 = 20f
.param w_tap55 = 1f w_en55 = 1f w_gated55 = 20f
.param w_tap56 = 1f w_en56 = 1f w_gated56 = 20f
.param w_tap57 = 1f w_en57 = 1f w_gated57 = 20f
.param w_tap58 = 1f w_en58 = 1f w_gated58 = 20f
.param w_tap59 = 1f w_en59 = 1f w_gated59 = 20f
.param w_tap60 = 1f w_en60 = 1f w_gated60 = 20f
.param w_tap61 = 1f w_en61 = 1f w_gated61 = 20f
.param w_tap62 = 1f w_en62 = 1f w_gated62 = 20f
.param w_tap63 = 1f w_en63 = 1f w_gated63 = 20f
.param w_row_out0 = 30f
.param w_row_out1 = 30f
.param w_row_out2 = 30f
.param w_row_out3 = 30f
.param w_selected = 6f
