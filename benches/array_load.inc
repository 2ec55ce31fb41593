* capacitances that the extracted array puts on the leaves a bench composes
* written by scripts/array_load.py from make array-load on commit 61777e3

* VDDA to everything behind the header: wires, idle rings, tile gates and trees
.param c_vdda = 7.264p

* control lines, each its wire and every input on it, the composed tile's own input too
.param c_power = 75.25f
.param c_run = 540.30f
.param c_clear = 96.27f
.param c_row0 = 116.17f
.param c_row1 = 142.49f
.param c_row2 = 267.24f
.param c_row3 = 256.57f
.param c_column0 = 148.63f
.param c_column1 = 207.13f
.param c_column2 = 221.17f
.param c_column3 = 235.80f
.param c_column4 = 250.60f
.param c_column5 = 265.50f
.param c_column6 = 280.44f
.param c_column7 = 272.06f
.param c_column8 = 181.55f
.param c_column9 = 184.46f
.param c_column10 = 187.37f
.param c_column11 = 190.28f
.param c_column12 = 193.21f
.param c_column13 = 196.19f
.param c_column14 = 199.11f
.param c_column15 = 202.03f
.param c_column16 = 204.94f
.param c_column17 = 207.87f
.param c_column18 = 210.79f
.param c_column19 = 213.73f
.param c_column20 = 216.68f
.param c_column21 = 219.66f
.param c_column22 = 222.70f
.param c_column23 = 207.44f

* wires alone between leaves, each less the leaves' own capacitance on it
.param w_tap0 = 0.00f w_en0 = 0.56f w_gated0 = 11.35f
.param w_tap1 = 0.00f w_en1 = 0.56f w_gated1 = 12.34f
.param w_tap2 = 0.00f w_en2 = 0.56f w_gated2 = 7.27f
.param w_tap3 = 0.00f w_en3 = 0.56f w_gated3 = 3.48f
.param w_tap4 = 0.00f w_en4 = 0.56f w_gated4 = 2.79f
.param w_tap5 = 0.00f w_en5 = 0.56f w_gated5 = 6.95f
.param w_tap6 = 0.00f w_en6 = 0.56f w_gated6 = 12.23f
.param w_tap7 = 0.29f w_en7 = 0.57f w_gated7 = 17.82f
.param w_tap8 = 0.00f w_en8 = 0.54f w_gated8 = 11.35f
.param w_tap9 = 0.00f w_en9 = 0.54f w_gated9 = 12.34f
.param w_tap10 = 0.00f w_en10 = 0.54f w_gated10 = 7.27f
.param w_tap11 = 0.00f w_en11 = 0.54f w_gated11 = 3.48f
.param w_tap12 = 0.00f w_en12 = 0.54f w_gated12 = 2.79f
.param w_tap13 = 0.00f w_en13 = 0.54f w_gated13 = 6.95f
.param w_tap14 = 0.00f w_en14 = 0.54f w_gated14 = 12.23f
.param w_tap15 = 0.28f w_en15 = 0.55f w_gated15 = 17.82f
.param w_tap16 = 0.63f w_en16 = 0.37f w_gated16 = 13.75f
.param w_tap17 = 0.64f w_en17 = 0.39f w_gated17 = 18.79f
.param w_tap18 = 0.64f w_en18 = 0.39f w_gated18 = 17.64f
.param w_tap19 = 0.64f w_en19 = 0.39f w_gated19 = 16.50f
.param w_tap20 = 0.64f w_en20 = 0.39f w_gated20 = 15.73f
.param w_tap21 = 0.64f w_en21 = 0.39f w_gated21 = 14.79f
.param w_tap22 = 0.64f w_en22 = 0.39f w_gated22 = 13.74f
.param w_tap23 = 0.64f w_en23 = 0.39f w_gated23 = 12.67f
.param w_tap24 = 0.64f w_en24 = 0.39f w_gated24 = 11.42f
.param w_tap25 = 0.64f w_en25 = 0.39f w_gated25 = 10.29f
.param w_tap26 = 0.64f w_en26 = 0.39f w_gated26 = 9.46f
.param w_tap27 = 0.64f w_en27 = 0.39f w_gated27 = 8.23f
.param w_tap28 = 0.64f w_en28 = 0.38f w_gated28 = 7.77f
.param w_tap29 = 0.64f w_en29 = 0.38f w_gated29 = 5.35f
.param w_tap30 = 0.64f w_en30 = 0.38f w_gated30 = 5.45f
.param w_tap31 = 0.64f w_en31 = 0.38f w_gated31 = 4.29f
.param w_tap32 = 0.64f w_en32 = 0.38f w_gated32 = 3.03f
.param w_tap33 = 0.64f w_en33 = 0.38f w_gated33 = 2.45f
.param w_tap34 = 0.64f w_en34 = 0.38f w_gated34 = 2.26f
.param w_tap35 = 0.64f w_en35 = 0.38f w_gated35 = 2.95f
.param w_tap36 = 0.64f w_en36 = 0.38f w_gated36 = 3.55f
.param w_tap37 = 0.64f w_en37 = 0.38f w_gated37 = 5.05f
.param w_tap38 = 0.64f w_en38 = 0.38f w_gated38 = 4.88f
.param w_tap39 = 0.53f w_en39 = 0.75f w_gated39 = 4.43f
.param w_tap40 = 0.83f w_en40 = 0.17f w_gated40 = 13.75f
.param w_tap41 = 0.84f w_en41 = 0.26f w_gated41 = 18.79f
.param w_tap42 = 0.84f w_en42 = 0.26f w_gated42 = 17.64f
.param w_tap43 = 0.84f w_en43 = 0.26f w_gated43 = 16.50f
.param w_tap44 = 0.84f w_en44 = 0.26f w_gated44 = 15.73f
.param w_tap45 = 0.84f w_en45 = 0.26f w_gated45 = 14.79f
.param w_tap46 = 0.84f w_en46 = 0.26f w_gated46 = 13.74f
.param w_tap47 = 0.84f w_en47 = 0.26f w_gated47 = 12.67f
.param w_tap48 = 0.84f w_en48 = 0.26f w_gated48 = 11.42f
.param w_tap49 = 0.84f w_en49 = 0.26f w_gated49 = 10.29f
.param w_tap50 = 0.84f w_en50 = 0.26f w_gated50 = 9.46f
.param w_tap51 = 0.84f w_en51 = 0.26f w_gated51 = 8.23f
.param w_tap52 = 0.84f w_en52 = 0.26f w_gated52 = 7.77f
.param w_tap53 = 0.84f w_en53 = 0.26f w_gated53 = 5.35f
.param w_tap54 = 0.84f w_en54 = 0.26f w_gated54 = 5.45f
.param w_tap55 = 0.84f w_en55 = 0.26f w_gated55 = 4.29f
.param w_tap56 = 0.84f w_en56 = 0.26f w_gated56 = 3.03f
.param w_tap57 = 0.84f w_en57 = 0.26f w_gated57 = 2.45f
.param w_tap58 = 0.84f w_en58 = 0.26f w_gated58 = 2.26f
.param w_tap59 = 0.84f w_en59 = 0.26f w_gated59 = 2.95f
.param w_tap60 = 0.84f w_en60 = 0.26f w_gated60 = 3.55f
.param w_tap61 = 0.84f w_en61 = 0.26f w_gated61 = 5.05f
.param w_tap62 = 0.84f w_en62 = 0.26f w_gated62 = 4.88f
.param w_tap63 = 0.72f w_en63 = 0.68f w_gated63 = 4.43f
.param w_row_out0 = 33.45f
.param w_row_out1 = 17.25f
.param w_row_out2 = 17.09f
.param w_row_out3 = 35.20f
.param w_selected = 1.53f
.param w_count_clk = 67.83f
