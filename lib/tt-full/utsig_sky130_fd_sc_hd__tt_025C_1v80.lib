library ("utsig_sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    comment : "Utsig 0.1.0 nominal tables at the tt corner by `utsig run --full`, LVF of every cell, sources of commit 7e45c54f2b960f5f4a83f69c2f0b1486a9885b7f";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 1.5;
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VNB", 0.0);
    lu_table_template ("utsig_delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("utsig_delay_9x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sky130_fd_sc_hd__clkbuf_4") {
        area : 7.5072;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002309673227;
            rise_capacitance : 0.002310087339;
            fall_capacitance : 0.002309259115;
            clock : "false";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.517283;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.08731646128, 0.09108185207, 0.1010916553, 0.1261135014, 0.19350561, 0.3995238546, 1.052216393", \
                        "0.09193361894, 0.0956987401, 0.1057100411, 0.1307316635, 0.198145961, 0.4041589525, 1.056844791", \
                        "0.1028503675, 0.1066144564, 0.116616208, 0.1416091724, 0.208984298, 0.415055063, 1.067761061", \
                        "0.1287954454, 0.1325363774, 0.1424819213, 0.1673475855, 0.2346667876, 0.4408747379, 1.093691246", \
                        "0.1771409878, 0.1815032638, 0.1925670555, 0.2186397335, 0.2863238544, 0.4924976878, 1.145431146", \
                        "0.2131553654, 0.2182962311, 0.2310714824, 0.2592182155, 0.3280224009, 0.5342088541, 1.18706642", \
                        "0.2389937863, 0.2447768141, 0.2590777537, 0.2894769233, 0.3594774161, 0.5657704219, 1.218426084", \
                        "0.2784931948, 0.2853797162, 0.3025144183, 0.3380042186, 0.4114932583, 0.6174741596, 1.270145748", \
                        "0.3023746769, 0.3100697343, 0.3293794649, 0.3693203903, 0.4470397789, 0.6530711004, 1.305629524");
                }
                cell_fall ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.1104081757, 0.1142114089, 0.1240609806, 0.1467744637, 0.1995061089, 0.3449907638, 0.8001965401", \
                        "0.1159921877, 0.1197909189, 0.1296435969, 0.1523451964, 0.2051054913, 0.3505825513, 0.8057893402", \
                        "0.1292980248, 0.1330944183, 0.1429274593, 0.1656155335, 0.2183697877, 0.3638675687, 0.8190787239", \
                        "0.1610118957, 0.1648085152, 0.1746115123, 0.197221686, 0.2499589441, 0.3955300623, 0.8507875764", \
                        "0.2339561629, 0.2379074353, 0.2478978465, 0.2706348131, 0.3235297994, 0.4692481212, 0.9245972473", \
                        "0.3037763161, 0.3083369101, 0.319893512, 0.344966633, 0.3997636244, 0.5456999548, 1.000964396", \
                        "0.362340704, 0.3674348545, 0.3803012598, 0.4077701622, 0.4648477194, 0.6118879746, 1.066875604", \
                        "0.4742279217, 0.480235745, 0.4954750651, 0.527814205, 0.5905485915, 0.7398242807, 1.194860014", \
                        "0.5677502007, 0.5744211928, 0.5914512179, 0.6278050446, 0.6962392763, 0.8480991167, 1.303270786");
                }
                rise_transition ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.02189272318, 0.02473288668, 0.03339693184, 0.06000335156, 0.1484504069, 0.4396545189, 1.369459943", \
                        "0.02189301628, 0.02474941073, 0.0333682089, 0.06000367466, 0.1484887349, 0.4396542314, 1.369460109", \
                        "0.02189089465, 0.02474969324, 0.03337292054, 0.06000902293, 0.1484908444, 0.4396556954, 1.369459029", \
                        "0.02201353138, 0.02488375972, 0.03353459511, 0.06012519439, 0.1484523209, 0.4396555251, 1.369449076", \
                        "0.0280391352, 0.03065162004, 0.03844295771, 0.0633010412, 0.1493134932, 0.4396690608, 1.369460183", \
                        "0.03461472798, 0.03737155376, 0.04508112447, 0.06827586607, 0.1516310477, 0.4400131432, 1.36946002", \
                        "0.04013684276, 0.04320285381, 0.05119987614, 0.07342227046, 0.153824382, 0.4405908076, 1.369455426", \
                        "0.05055522055, 0.05417612556, 0.06332392172, 0.08533360766, 0.1598119997, 0.4418916351, 1.369997237", \
                        "0.05912077924, 0.06316199291, 0.07338892963, 0.09635049767, 0.1664684397, 0.4430928696, 1.370537331");
                }
                fall_transition ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.02305425681, 0.02543564827, 0.03196652252, 0.04991228494, 0.1045102689, 0.2874016086, 0.8860005739", \
                        "0.02305406962, 0.02542712194, 0.03196500561, 0.04988966057, 0.1045045392, 0.2874196987, 0.8860005226", \
                        "0.02305368836, 0.0254277379, 0.03196813506, 0.04992530584, 0.1045146113, 0.2874193116, 0.8860010021", \
                        "0.02306131439, 0.02545080333, 0.03200201194, 0.04999497212, 0.1045820161, 0.2874004464, 0.8859869942", \
                        "0.02522444151, 0.02749251869, 0.0336609093, 0.05098015641, 0.1049596385, 0.2874093817, 0.8859847191", \
                        "0.03149872344, 0.03397119029, 0.04039078144, 0.05692018683, 0.1082432205, 0.2879507344, 0.8860032262", \
                        "0.03694579968, 0.03967947065, 0.04659068718, 0.06304943523, 0.1126390167, 0.2894372049, 0.8859971416", \
                        "0.04757582989, 0.05073421351, 0.05875051595, 0.0763616263, 0.1228751857, 0.2935117443, 0.8867808723", \
                        "0.05654794982, 0.06001790048, 0.06885844717, 0.08794570995, 0.1333007618, 0.2975650906, 0.8878449865");
                }
                ocv_sigma_cell_rise ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.005059294793, 0.005167968839, 0.00539969597, 0.00576682824, 0.006149378406, 0.007118496845, 0.01292871505", \
                        "0.005360922307, 0.005469152728, 0.00570736439, 0.006071124811, 0.006465051409, 0.007381190455, 0.01307388895", \
                        "0.006052668356, 0.006161857322, 0.006399632826, 0.006785147167, 0.00712825029, 0.007996268162, 0.01342215257", \
                        "0.007850558668, 0.007957297412, 0.008192805329, 0.008564605584, 0.008874655918, 0.009581941966, 0.01442812875", \
                        "0.01612058529, 0.01616067644, 0.01624725966, 0.01642489172, 0.01655158993, 0.01697975367, 0.02014390734", \
                        "0.0256649743, 0.02570356463, 0.02580875495, 0.0259918389, 0.02623840176, 0.02644110832, 0.02860260018", \
                        "0.03486984316, 0.03492925905, 0.035050828, 0.03528624997, 0.0355653593, 0.03577882035, 0.03735045997", \
                        "0.05514718746, 0.05521405284, 0.05542322451, 0.05577566525, 0.05620044672, 0.05638805503, 0.05735839371", \
                        "0.07433785032, 0.07440855878, 0.07466657275, 0.07520616624, 0.07584854694, 0.07602984882, 0.07675122524");
                }
                ocv_sigma_cell_rise ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.005766346615, 0.005891346576, 0.006164990215, 0.006596826756, 0.006991420576, 0.00789387622, 0.01346156239", \
                        "0.006070242777, 0.006193620884, 0.006465686028, 0.006898137671, 0.007289721225, 0.00816085182, 0.01362179988", \
                        "0.006761647169, 0.006885214452, 0.007158851577, 0.00759160943, 0.008014218443, 0.008796623274, 0.01400717524", \
                        "0.008438150171, 0.008568218289, 0.008854167461, 0.009297196175, 0.009684763469, 0.01032982705, 0.01501908146", \
                        "0.01641983088, 0.01644355261, 0.01653178014, 0.01671710021, 0.01686952103, 0.01731025459, 0.02048511738", \
                        "0.02619020304, 0.02623563442, 0.02630608487, 0.02652076427, 0.02675836031, 0.02697632044, 0.02914040125", \
                        "0.03572897026, 0.03576168645, 0.03585217875, 0.03609887798, 0.0363925917, 0.03653341481, 0.03818425055", \
                        "0.05692026294, 0.05698485506, 0.05712217491, 0.05745637201, 0.05788344025, 0.05808615465, 0.05904190768", \
                        "0.07725303074, 0.07732867939, 0.07756140178, 0.07798366179, 0.07858183293, 0.07880912899, 0.07946208754");
                }
                ocv_sigma_cell_fall ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.003034257011, 0.003082501752, 0.003242510714, 0.003705969822, 0.005096343424, 0.01020399592, 0.02765463316", \
                        "0.003061282264, 0.003107551879, 0.003275692443, 0.003701222542, 0.005127681865, 0.01019568221, 0.02765730339", \
                        "0.003132452631, 0.003180645334, 0.003331195045, 0.003795703212, 0.005176859707, 0.01023669269, 0.02766261364", \
                        "0.003308283062, 0.003370607778, 0.003521768118, 0.003968062, 0.005305507891, 0.01029953232, 0.02769792156", \
                        "0.00429417495, 0.004330784662, 0.004369226151, 0.004691871718, 0.005910629587, 0.01071596461, 0.02794153276", \
                        "0.006360332776, 0.006345927229, 0.006366030975, 0.006539017992, 0.007410513065, 0.0117283956, 0.02857727858", \
                        "0.008355369715, 0.008367746511, 0.008393057485, 0.008468907243, 0.009150693347, 0.0129719279, 0.02932669511", \
                        "0.01298465767, 0.01300472117, 0.01305942362, 0.01306059249, 0.01341667044, 0.01642092523, 0.03134023003", \
                        "0.01773223649, 0.0177943699, 0.01782533061, 0.01788017888, 0.01800490344, 0.02030458631, 0.03385473936");
                }
                ocv_sigma_cell_fall ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.002955552728, 0.003026713278, 0.003198370037, 0.003670074642, 0.005112929055, 0.01033073989, 0.02819801635", \
                        "0.002987218997, 0.003063768836, 0.003221270942, 0.003724617082, 0.005134282092, 0.01036603417, 0.02822193002", \
                        "0.003071393021, 0.003143131231, 0.003315802429, 0.003771586633, 0.005184110052, 0.01037059583, 0.02822335072", \
                        "0.003280134118, 0.003332092106, 0.003506997927, 0.003964811996, 0.005339749867, 0.01045619997, 0.02824195694", \
                        "0.004231222887, 0.004224214069, 0.004317244596, 0.004685760415, 0.005901420296, 0.01079552134, 0.02846354715", \
                        "0.00625257145, 0.006283392215, 0.006333733367, 0.006497207603, 0.007405630399, 0.01179245327, 0.02903453509", \
                        "0.008323376596, 0.008348781057, 0.008394380268, 0.008484227465, 0.009205653324, 0.01305984814, 0.02976587451", \
                        "0.01330256085, 0.01334988635, 0.01338157659, 0.013455343, 0.01379501671, 0.01672776296, 0.03183444054", \
                        "0.01880827267, 0.01881994736, 0.01885218193, 0.01874208331, 0.01887608027, 0.02111287102, 0.03460544427");
                }
                ocv_sigma_rise_transition ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.0009151154376, 0.0009167191756, 0.0009553404708, 0.0009644147531, 0.001604236841, 0.00490129476, 0.0152147172", \
                        "0.0009199394204, 0.0009346286656, 0.0009114419145, 0.0009529047617, 0.001702900584, 0.004894278516, 0.01521501662", \
                        "0.0009205078925, 0.0009440148834, 0.000912365167, 0.0009529949621, 0.001655477905, 0.004885824443, 0.01521282512", \
                        "0.0007179171103, 0.0007731632059, 0.0008384193004, 0.0009317518651, 0.001561256241, 0.004882159613, 0.01519568677", \
                        "0.0002329265367, 0.0002310540127, 0.0003732947265, 0.0005996704106, 0.001486783494, 0.004893118861, 0.01521565041", \
                        "0.0003238742606, 0.0003169537786, 0.0003718652159, 0.000528707335, 0.001575423829, 0.004806484698, 0.01521420647", \
                        "0.0004337717591, 0.0004768786025, 0.0005424356932, 0.0006187540114, 0.00149309644, 0.004780753616, 0.01520401576", \
                        "0.000884846166, 0.0008630685687, 0.0008943017506, 0.00115300701, 0.00159962757, 0.004800843995, 0.01520268221", \
                        "0.001371074514, 0.001280153206, 0.001235765221, 0.001414387567, 0.001622320598, 0.004788195003, 0.01521516007");
                }
                ocv_sigma_rise_transition ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.001072142422, 0.001114084178, 0.001097753525, 0.001080367061, 0.001694767731, 0.004898260961, 0.01542766645", \
                        "0.00106798217, 0.001090864159, 0.001112915041, 0.00108223892, 0.00163552425, 0.004899636652, 0.0154268846", \
                        "0.00107248295, 0.00107574058, 0.001114170026, 0.001087193213, 0.00161283882, 0.004890620407, 0.01542921311", \
                        "0.0009717650101, 0.0009958682836, 0.0009852793946, 0.001030282588, 0.00173163557, 0.004877552056, 0.01544850533", \
                        "0.0002266962644, 0.0002792149887, 0.0003453449957, 0.0005291189512, 0.001677481547, 0.004893008671, 0.01542297371", \
                        "0.0002942403196, 0.0003617411305, 0.0003220610612, 0.0006585777425, 0.001561939172, 0.004958368087, 0.01541364664", \
                        "0.0004431453176, 0.0004061074292, 0.0004379886526, 0.0006333433267, 0.00160315248, 0.004957535133, 0.0154352659", \
                        "0.0007710745123, 0.0007305301295, 0.0007602593663, 0.0007969360479, 0.001455503442, 0.004939694228, 0.01541559215", \
                        "0.001052998304, 0.001102095619, 0.001224659182, 0.001215361979, 0.001533725144, 0.00489333784, 0.01541666365");
                }
                ocv_sigma_fall_transition ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.0003906490459, 0.0004165601585, 0.0005381870376, 0.001117605925, 0.003347998443, 0.01093294306, 0.03440475792", \
                        "0.0003927371865, 0.0004129166048, 0.0005323319179, 0.001086664869, 0.003330457586, 0.01098150415, 0.03440291317", \
                        "0.0004002115939, 0.0004068136839, 0.0005325400545, 0.001127493031, 0.003340864166, 0.01100197685, 0.03439870554", \
                        "0.0003945554998, 0.000415611965, 0.000519510518, 0.001129770417, 0.003365143861, 0.01090835959, 0.03437568774", \
                        "0.00007190424171, 0.00009400147352, 0.0001525532801, 0.0008736559718, 0.003277068515, 0.01079806888, 0.03436140118", \
                        "0.0001323891224, 0.0001310822932, 0.0001250353371, 0.0004811042249, 0.003051139051, 0.01083288387, 0.03442561663", \
                        "0.0002289039022, 0.0002181870268, 0.0002454804175, 0.0002711882341, 0.002706747296, 0.01072747372, 0.0343586393", \
                        "0.0005646081941, 0.0005656639618, 0.0006134395837, 0.000673163512, 0.002023604061, 0.01038209583, 0.03432759262", \
                        "0.001036782609, 0.001059421177, 0.001102910366, 0.001125899353, 0.001707708949, 0.01003965749, 0.03434777604");
                }
                ocv_sigma_fall_transition ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.0004465650647, 0.0004747140618, 0.0005985678428, 0.001195543095, 0.00357221908, 0.01120564985, 0.03531856656", \
                        "0.0004460376745, 0.0004869551469, 0.0005897644353, 0.001239084513, 0.003575365525, 0.01114782505, 0.03532689336", \
                        "0.0004457242509, 0.0004955307322, 0.0006074854281, 0.001181682579, 0.003595113506, 0.01121293765, 0.0353137756", \
                        "0.0004415383444, 0.0004613134559, 0.0005979016788, 0.001197367664, 0.00348414689, 0.01127757867, 0.03534781412", \
                        "0.0002058421588, 0.000173897396, 0.0002805462921, 0.001075401152, 0.00346172322, 0.01133830621, 0.03535800426", \
                        "0.000260999804, 0.0003360616044, 0.0003279878527, 0.0006388788195, 0.003118597205, 0.01114146635, 0.03530955439", \
                        "0.0003197018083, 0.0003859118763, 0.0004126118519, 0.0003594361769, 0.002956194542, 0.01104372293, 0.03535391297", \
                        "0.0005749011169, 0.0005736095231, 0.0006531512633, 0.0005731270252, 0.002302018205, 0.01079777564, 0.03526458427", \
                        "0.0008746858786, 0.0008905641662, 0.00103628953, 0.001270682829, 0.001887569817, 0.0104912753, 0.0352426877");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfrtp_2") {
        area : 26.2752;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.002070805009;
            rise_capacitance : 0.002070976977;
            fall_capacitance : 0.002070633042;
            clock : "true";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002151969329;
            rise_capacitance : 0.002151619278;
            fall_capacitance : 0.00215231938;
            clock : "false";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.003775747628;
            rise_capacitance : 0.003790474091;
            fall_capacitance : 0.003761021166;
            clock : "false";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2833028463;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.3189868139, 0.3263614587, 0.3437436236, 0.3827239188, 0.478287631, 0.7461532568, 1.529197839", \
                        "0.323703592, 0.3310749551, 0.348456842, 0.3874384157, 0.4829959848, 0.7508685819, 1.533911766", \
                        "0.3347176728, 0.3420907236, 0.3594736786, 0.3984520612, 0.4940172654, 0.7618849878, 1.544922891", \
                        "0.3600040123, 0.367377591, 0.3847633678, 0.4237418356, 0.5193050251, 0.7871726395, 1.570203947", \
                        "0.4063143385, 0.4136899196, 0.4310804593, 0.4700531105, 0.5656248723, 0.8334868146, 1.616514673", \
                        "0.4696755836, 0.4770547148, 0.4944436249, 0.53343263, 0.6289880206, 0.8968623468, 1.679889316", \
                        "0.5427801079, 0.5501684422, 0.5675699846, 0.6065703365, 0.7021309708, 0.9700033682, 1.753045541");
                }
                cell_fall ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.3807190895, 0.3879611313, 0.4040064264, 0.4353366334, 0.4952447228, 0.624967375, 0.968930651", \
                        "0.3854074439, 0.3926508708, 0.4087083157, 0.4400538812, 0.4999270004, 0.6296510506, 0.9736185018", \
                        "0.3962668661, 0.4035012374, 0.4195545097, 0.4508785459, 0.5107770915, 0.6405087242, 0.9844780863", \
                        "0.4211118223, 0.4283564311, 0.4444045538, 0.4757242978, 0.5356427064, 0.6653647291, 1.009335573", \
                        "0.4660092405, 0.4732552011, 0.4893105943, 0.5206292549, 0.5805384444, 0.71026421, 1.054241445", \
                        "0.5267360178, 0.5339817114, 0.5500133151, 0.581392401, 0.6412627031, 0.7709955975, 1.114971617", \
                        "0.595196522, 0.6024466478, 0.6185154648, 0.6498540018, 0.7097361352, 0.8394813318, 1.183462998");
                }
                rise_transition ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.03042271386, 0.036068861, 0.05091772758, 0.09128581288, 0.2136144017, 0.5895950092, 1.704324354", \
                        "0.03042405451, 0.03607427891, 0.05091047668, 0.0912858896, 0.2136186984, 0.5895950894, 1.704325771", \
                        "0.03042518066, 0.03608717231, 0.05091073236, 0.09128682503, 0.2135921655, 0.5895951666, 1.704324291", \
                        "0.03043609943, 0.03608788463, 0.05091441533, 0.09129041924, 0.213594244, 0.5895889949, 1.704326022", \
                        "0.03044004588, 0.03609420352, 0.05092675207, 0.09129448208, 0.2136062507, 0.5895953927, 1.704325745", \
                        "0.03047224226, 0.03611826413, 0.05094227724, 0.09126284008, 0.2136841488, 0.5896071975, 1.704320552", \
                        "0.03052248764, 0.03616696719, 0.05099019766, 0.0913468917, 0.2136254863, 0.5895898002, 1.704324347");
                }
                fall_transition ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.0339096709, 0.03809531391, 0.04742087702, 0.06759675041, 0.1167486465, 0.2565835223, 0.6939896763", \
                        "0.03390999425, 0.03809594489, 0.04742681608, 0.06757745433, 0.1167261695, 0.2565828144, 0.693964408", \
                        "0.03390929896, 0.0380989092, 0.04743042362, 0.06759671585, 0.1166991787, 0.25658297, 0.6939680015", \
                        "0.03391245097, 0.03809886288, 0.04742753248, 0.06759505975, 0.1167434381, 0.2565830371, 0.6939896333", \
                        "0.0339159638, 0.0381051069, 0.04743221259, 0.06759781084, 0.1167335552, 0.2565821412, 0.6939895771", \
                        "0.03392042124, 0.03810081703, 0.04744714993, 0.06758576519, 0.1167031607, 0.2565170945, 0.6939776458", \
                        "0.03393369098, 0.03812547186, 0.04745535775, 0.06758116461, 0.1167130602, 0.2565852445, 0.6939842855");
                }
                ocv_sigma_cell_rise ("utsig_delay_7x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.01197700766, 0.01210819175, 0.01235387165, 0.01271655029, 0.01316440393, 0.0147626222, 0.02390965212", \
                        "0.01210835165, 0.01223298922, 0.0124741981, 0.01283525786, 0.01325624031, 0.01486813509, 0.02397233111", \
                        "0.01245167045, 0.01257785869, 0.01281427441, 0.01316118687, 0.01359171669, 0.01515353985, 0.0241492435", \
                        "0.01364719424, 0.01376202195, 0.01398312763, 0.01429948201, 0.014693277, 0.01615442262, 0.02478298005", \
                        "0.01976625177, 0.01984663705, 0.02000452622, 0.02021752038, 0.02050803215, 0.02157293712, 0.02861342632", \
                        "0.0371569467, 0.03719809748, 0.03728061432, 0.0374031925, 0.03756251797, 0.03815133841, 0.04253078518", \
                        "0.07699481304, 0.07702336018, 0.07706658981, 0.07712483306, 0.07719860542, 0.07749222823, 0.07974376762");
                }
                ocv_sigma_cell_rise ("utsig_delay_7x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.01327293868, 0.01342293671, 0.01371323739, 0.01412846667, 0.01460558601, 0.01615792211, 0.02510478092", \
                        "0.01340845258, 0.01356244741, 0.01384762295, 0.01426531356, 0.01475588384, 0.01627011654, 0.02517707567", \
                        "0.0137536655, 0.01389943906, 0.01417778751, 0.01459130904, 0.01506153347, 0.0165477873, 0.02536421842", \
                        "0.01483626105, 0.01497719169, 0.01523436938, 0.01561534027, 0.01605206245, 0.01746650296, 0.02597118545", \
                        "0.02061115884, 0.02071017347, 0.02089207019, 0.02118166513, 0.0214974479, 0.02258134108, 0.0296572205", \
                        "0.03821454411, 0.03827028803, 0.03837738665, 0.03851245477, 0.03871003847, 0.03930470395, 0.04375823506", \
                        "0.07957187418, 0.07959359641, 0.07964467319, 0.0797158699, 0.07981303032, 0.08010436286, 0.08237789183");
                }
                ocv_sigma_cell_fall ("utsig_delay_7x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.00869796203, 0.008824125957, 0.009014873569, 0.00944531696, 0.01027961782, 0.01234865479, 0.0204061886", \
                        "0.008879506199, 0.009006882999, 0.009221679354, 0.009647256694, 0.01041251061, 0.01247187464, 0.02048167449", \
                        "0.009356266503, 0.009454401151, 0.009650379701, 0.01002224679, 0.01079314563, 0.01281647192, 0.02068896269", \
                        "0.01088121792, 0.01098896191, 0.01112420511, 0.01144825156, 0.01218827996, 0.01397401513, 0.02141962479", \
                        "0.01792683982, 0.01798800134, 0.0180933235, 0.01826010297, 0.0187233644, 0.01994489229, 0.02572405418", \
                        "0.03601676926, 0.03604870801, 0.03606558664, 0.03622789542, 0.03642748196, 0.0370689586, 0.04048055015", \
                        "0.07591487596, 0.07594236535, 0.07597474305, 0.07602942112, 0.07610137158, 0.07643169063, 0.07814027175");
                }
                ocv_sigma_cell_fall ("utsig_delay_7x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.009340897908, 0.009448914378, 0.009673440455, 0.01013701589, 0.01095083804, 0.01307880332, 0.0212893685", \
                        "0.009514808644, 0.009620494405, 0.009813792932, 0.01023835255, 0.01111676046, 0.01321727, 0.02137805793", \
                        "0.009976540728, 0.01010142204, 0.01029853385, 0.01074194094, 0.01154346898, 0.01355108703, 0.021579023", \
                        "0.01142530308, 0.01151049459, 0.01169185115, 0.01210661407, 0.01277239863, 0.01464217101, 0.02228564564", \
                        "0.01830761378, 0.01836097784, 0.01846935491, 0.01871316634, 0.01917466413, 0.02047111877, 0.02648013779", \
                        "0.03684032585, 0.03687548014, 0.03696565058, 0.03700815492, 0.03731017636, 0.03797661797, 0.0415241895", \
                        "0.07843942725, 0.07844019264, 0.07846891028, 0.07851052909, 0.07866784963, 0.07896386697, 0.0807223131");
                }
                ocv_sigma_rise_transition ("utsig_delay_7x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.0008773668419, 0.0009086011753, 0.001041944218, 0.001369626464, 0.003075419605, 0.009148579832, 0.02664944572", \
                        "0.0008598729915, 0.0009144248626, 0.001032271566, 0.001369488218, 0.003138693698, 0.009146022758, 0.02664436975", \
                        "0.0008620437524, 0.000938854826, 0.001031514927, 0.001370098549, 0.003097085016, 0.009148556006, 0.02664137133", \
                        "0.0008877662117, 0.0009281414215, 0.001022083606, 0.001370740147, 0.00303917728, 0.009156814525, 0.02665139797", \
                        "0.000881066211, 0.0009406415312, 0.001033030056, 0.001371031253, 0.003096163866, 0.009145272179, 0.02664333894", \
                        "0.0008900961839, 0.0009405707713, 0.001017192438, 0.001368726932, 0.003169453013, 0.00919532992, 0.02664256687", \
                        "0.0008660312816, 0.0009027536688, 0.001013894251, 0.001378146971, 0.003060632523, 0.009135323319, 0.02664117624");
                }
                ocv_sigma_rise_transition ("utsig_delay_7x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.001043394143, 0.001098431099, 0.001140331154, 0.001490134689, 0.003350207347, 0.009374887201, 0.02731143454", \
                        "0.001040822401, 0.001093818007, 0.001154626645, 0.00149109205, 0.003334511777, 0.009375103379, 0.02730776291", \
                        "0.001046981136, 0.001072018026, 0.001164565982, 0.001490494265, 0.00339290291, 0.009374600497, 0.02731159709", \
                        "0.001031602248, 0.001087449724, 0.001169125216, 0.001490612835, 0.003387853751, 0.009383896522, 0.02730740015", \
                        "0.001037327007, 0.001085580274, 0.001137956944, 0.001492971844, 0.003374576194, 0.00937589214, 0.0273095995", \
                        "0.001024212361, 0.001083546369, 0.001185485234, 0.001480962287, 0.003237669824, 0.009360677017, 0.02732149151", \
                        "0.00102597398, 0.001087308925, 0.001157092677, 0.001471000809, 0.003372907813, 0.009378257185, 0.02731027972");
                }
                ocv_sigma_fall_transition ("utsig_delay_7x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.0009622846155, 0.0009675833875, 0.001092204454, 0.001292581673, 0.002401446849, 0.006749375902, 0.02071083", \
                        "0.0009669338392, 0.0009646153404, 0.001099029728, 0.001270160017, 0.002357301684, 0.006766882066, 0.02069937773", \
                        "0.0009577346099, 0.0009674449846, 0.0010994652, 0.001291536463, 0.002290727714, 0.006786052799, 0.02067878847", \
                        "0.0009633454471, 0.000966909371, 0.001094656852, 0.001285081902, 0.002393288004, 0.006754568878, 0.02071171202", \
                        "0.0009683198311, 0.0009704020866, 0.001099339023, 0.00130002761, 0.002323540352, 0.006729080769, 0.02070877878", \
                        "0.0009592434595, 0.0009650098056, 0.001119062686, 0.001280194997, 0.002280119226, 0.00665835044, 0.02070899278", \
                        "0.0009728201492, 0.0009735826347, 0.001099106009, 0.001260319891, 0.002299150513, 0.00677155584, 0.02070952331");
                }
                ocv_sigma_fall_transition ("utsig_delay_7x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.0009907506074, 0.001036134451, 0.001160196035, 0.001413069237, 0.002511717051, 0.007039676658, 0.02152066164", \
                        "0.0009895838227, 0.001036523836, 0.001154052986, 0.001448912088, 0.002539552494, 0.007001644493, 0.02156498494", \
                        "0.0009905375506, 0.001028770537, 0.00115081319, 0.001420803277, 0.002572401591, 0.007001567323, 0.02155212977", \
                        "0.0009900889832, 0.001039024004, 0.001159043837, 0.001424190722, 0.002496883382, 0.006953181445, 0.02152878129", \
                        "0.0009886475366, 0.001034544372, 0.001160501178, 0.001444179936, 0.002508691372, 0.006988820152, 0.02152664711", \
                        "0.0009869900298, 0.001043869103, 0.001153613963, 0.001436535235, 0.002618948835, 0.007082156874, 0.02155472695", \
                        "0.0009910049001, 0.001027162197, 0.001163148039, 0.001476176903, 0.002599996501, 0.00700733632, 0.02154616601");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.1921339218, 0.1996855135, 0.21656971, 0.2499703077, 0.3131823663, 0.4421819369, 0.7844929465", \
                        "0.1972246351, 0.2047726911, 0.2216651717, 0.2550823924, 0.3183204086, 0.447333104, 0.7896015426", \
                        "0.2098565027, 0.2174111452, 0.2342944346, 0.2677155317, 0.3309867714, 0.4600308962, 0.802247568", \
                        "0.2409314138, 0.2484801125, 0.265370099, 0.2987622442, 0.3620298851, 0.4911670052, 0.8332240001", \
                        "0.316079595, 0.3235997115, 0.3404326288, 0.3737206217, 0.436922296, 0.5659881131, 0.9076147202", \
                        "0.4033661748, 0.4109390149, 0.427772558, 0.4610638332, 0.5242275152, 0.6527708179, 0.9941118666", \
                        "0.4824008213, 0.490764946, 0.5091535139, 0.5444675811, 0.6085903675, 0.7363866654, 1.077550588", \
                        "0.635452431, 0.6452992585, 0.6670386845, 0.7084160535, 0.7790112137, 0.9064149552, 1.247298246", \
                        "0.7648406524, 0.7758420761, 0.8002259261, 0.8467427517, 0.9232831162, 1.049652035, 1.390871916");
                }
                fall_transition ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.03555385758, 0.04003945525, 0.05020311799, 0.07286752041, 0.1186454649, 0.2604184453, 0.6901049747", \
                        "0.03557359412, 0.04004769444, 0.05021297915, 0.07287417396, 0.1186741553, 0.2603669148, 0.6900799296", \
                        "0.03558676256, 0.04007123559, 0.050223138, 0.07289409515, 0.1187210109, 0.260296799, 0.690041707", \
                        "0.03560406132, 0.04009122017, 0.05024532355, 0.0729268539, 0.1189183851, 0.2600369713, 0.689886188", \
                        "0.03554310695, 0.0400370743, 0.05021322755, 0.07296837255, 0.119700933, 0.2590544731, 0.6895255486", \
                        "0.03684827836, 0.04113799393, 0.05102055104, 0.07347954607, 0.1211816948, 0.2575483065, 0.689195052", \
                        "0.04260503094, 0.0470671219, 0.05686896929, 0.07806779658, 0.1240599322, 0.2561128882, 0.689007255", \
                        "0.0542644873, 0.05936421901, 0.0705985936, 0.0934642464, 0.1344460594, 0.2547934691, 0.6889179581", \
                        "0.06430665098, 0.06990256367, 0.08231472701, 0.1072293585, 0.1419255803, 0.2541351578, 0.689432216");
                }
                ocv_sigma_cell_fall ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.00698468029, 0.00717928567, 0.007543305023, 0.008255215583, 0.008998618778, 0.01166824955, 0.01970362639", \
                        "0.00703273712, 0.007213383971, 0.007580320577, 0.008291960611, 0.009041160144, 0.01168378936, 0.01971699516", \
                        "0.007133852069, 0.007334287909, 0.007679833231, 0.008397674052, 0.009160670363, 0.01174606185, 0.01975707348", \
                        "0.007420361721, 0.007615271533, 0.007964725173, 0.008672242576, 0.009426485972, 0.01191634615, 0.01988840406", \
                        "0.008137087831, 0.008312324914, 0.00868287763, 0.009394783116, 0.01015310936, 0.01229202054, 0.02018403882", \
                        "0.009584449355, 0.009706676713, 0.009956056656, 0.01056120436, 0.011261397, 0.0129577286, 0.02071197335", \
                        "0.01253280123, 0.01259701328, 0.01269029513, 0.01293349482, 0.01316061136, 0.01434010485, 0.02175390327", \
                        "0.01915623454, 0.01922273614, 0.01933154295, 0.01954399544, 0.01941910833, 0.01884041524, 0.02521249543", \
                        "0.02566655074, 0.02576858211, 0.02587984781, 0.02612603822, 0.02581280756, 0.02332902983, 0.02892274345");
                }
                ocv_sigma_cell_fall ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.007305258504, 0.007491952029, 0.007884106152, 0.008683678673, 0.009434594562, 0.01207527205, 0.02039087635", \
                        "0.007333314205, 0.007529044757, 0.007917713158, 0.008718393259, 0.00947350271, 0.01208551732, 0.02040497713", \
                        "0.007437966868, 0.007629809871, 0.008036640273, 0.008824839292, 0.0095705426, 0.01215728978, 0.02045498186", \
                        "0.007731834956, 0.007926367469, 0.008316709336, 0.009111761317, 0.009869898241, 0.01232161265, 0.02056711225", \
                        "0.008454208954, 0.008668513943, 0.009067113365, 0.009860534163, 0.01060790824, 0.01269632051, 0.02088800046", \
                        "0.009821524399, 0.009937835257, 0.01026453071, 0.01100146331, 0.01170957624, 0.01333112703, 0.02137451942", \
                        "0.0127954333, 0.01285730603, 0.01297037729, 0.01324919526, 0.01356085571, 0.01459763784, 0.02233430741", \
                        "0.0197174682, 0.01977322678, 0.01987500802, 0.02017919807, 0.01993397193, 0.01883459354, 0.02559023578", \
                        "0.02675915469, 0.02680911247, 0.02693012411, 0.02722778132, 0.02667189235, 0.02280232512, 0.02885753726");
                }
                ocv_sigma_fall_transition ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.001160450628, 0.001234837851, 0.001377737018, 0.001819056611, 0.002659046695, 0.00657326109, 0.02045865014", \
                        "0.001176241678, 0.001230114805, 0.001388730774, 0.001807876725, 0.002659844045, 0.006598745935, 0.02047368432", \
                        "0.001170853722, 0.001235402708, 0.001357001783, 0.001808932048, 0.002649134398, 0.006623562995, 0.02047858133", \
                        "0.001181506422, 0.001255959978, 0.001366258091, 0.001810457788, 0.002745507064, 0.006532784163, 0.02049286231", \
                        "0.001183461904, 0.00123873407, 0.001343552451, 0.001790689059, 0.003026360017, 0.006526467398, 0.02058480787", \
                        "0.0006319934031, 0.0006957789649, 0.0009690684838, 0.001572340533, 0.003096703214, 0.006512766818, 0.02065212361", \
                        "0.0007218118719, 0.0007414599485, 0.0006813051234, 0.0008901851149, 0.002082986442, 0.006547514396, 0.02071749006", \
                        "0.001161432239, 0.001133730403, 0.001107480264, 0.001138478054, 0.004229970524, 0.007431794406, 0.02070134045", \
                        "0.001696656569, 0.001624330834, 0.001476869929, 0.002302025709, 0.01046093456, 0.007707691929, 0.02069461613");
                }
                ocv_sigma_fall_transition ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.001223206538, 0.001292721251, 0.001450733641, 0.001754935342, 0.002936657142, 0.006745719974, 0.02132711674", \
                        "0.00121085241, 0.001299125605, 0.001455414832, 0.001762660247, 0.002959586899, 0.006842547122, 0.02132701042", \
                        "0.001216494904, 0.001297756779, 0.00145945923, 0.001781636684, 0.002993465268, 0.006839048471, 0.02131092254", \
                        "0.001214829334, 0.001292395133, 0.001474783706, 0.001774590598, 0.002998147872, 0.006753968849, 0.02136850511", \
                        "0.001209712642, 0.0012819197, 0.001476223989, 0.001777218385, 0.003337630016, 0.006795843795, 0.02142783079", \
                        "0.0006708904324, 0.0007889505793, 0.001092845997, 0.001563828999, 0.003178704656, 0.006730568653, 0.02149120431", \
                        "0.0006548065761, 0.0006312169054, 0.0006843039291, 0.0006658691749, 0.002042029179, 0.006649538042, 0.02150730684", \
                        "0.0008918903648, 0.0008600165303, 0.000951743905, 0.0006304545182, 0.002673852281, 0.007924777706, 0.02150562245", \
                        "0.001166094367, 0.001139001483, 0.001359031642, 0.0009927745785, 0.007199097718, 0.009893608162, 0.02152301988");
                }
            }
        }
    }
}
