library ("utsig_sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    comment : "Utsig 0.1.0 nominal tables at the tt corner by `utsig run`, no LVF for sky130_fd_sc_hd__dfrtp_2, whose sigma was run only at one fixed grid point per arc (its full LVF is in the --full library), sources of commit e11ee9bf7e99c94dae03bc46c0b2d919dc11ec98";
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
    lu_table_template ("utsig_delay_9x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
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
            capacitance : 0.002310800739;
            rise_capacitance : 0.002310821018;
            fall_capacitance : 0.00231078046;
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
                    values("0.08728003233, 0.09103559658, 0.1010315997, 0.1260374472, 0.1934104334, 0.3994491132, 1.052154619", \
                        "0.09190107659, 0.09565550769, 0.1056494003, 0.130650996, 0.198032378, 0.4040769721, 1.056777869", \
                        "0.1028526572, 0.1066077722, 0.116594314, 0.1415588022, 0.2089220227, 0.4150069701, 1.067724376", \
                        "0.1288129268, 0.1325465076, 0.1424743298, 0.1673183792, 0.2346217453, 0.4408422741, 1.093666842", \
                        "0.1771666644, 0.1815207529, 0.192569016, 0.2185859675, 0.286248625, 0.4924371791, 1.14538756", \
                        "0.2131913884, 0.2183252812, 0.2310782196, 0.2591837338, 0.3279149222, 0.5341331199, 1.187001719", \
                        "0.2390328319, 0.2448085059, 0.2590916945, 0.2894561889, 0.3593588899, 0.565685148, 1.218360399", \
                        "0.2785066104, 0.2853923989, 0.3025133521, 0.3379756407, 0.4113329713, 0.6173604357, 1.27006293", \
                        "0.3023760476, 0.3100694007, 0.3293784509, 0.3692995602, 0.4468646666, 0.6529341056, 1.305519227");
                }
                cell_fall ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.1103609574, 0.1141723956, 0.1240135041, 0.1466944233, 0.1994350133, 0.3449468848, 0.800163047", \
                        "0.1159354775, 0.1197428571, 0.1295812713, 0.1522714638, 0.2050202701, 0.3505352984, 0.8057494745", \
                        "0.1293046898, 0.1331107367, 0.1429368196, 0.1656025957, 0.2183548786, 0.3638852664, 0.8191056921", \
                        "0.1610536704, 0.1648470794, 0.1746471161, 0.1972351977, 0.2499773141, 0.3955740119, 0.8508349835", \
                        "0.2340278175, 0.2379696726, 0.2479702747, 0.2706916656, 0.3235667414, 0.4693218442, 0.9246913986", \
                        "0.3038436815, 0.3084205478, 0.3199643409, 0.3450115052, 0.3997705318, 0.5457614655, 1.001049126", \
                        "0.3623971093, 0.3674919375, 0.3803567557, 0.4078034472, 0.4648160011, 0.6119083766, 1.066928969", \
                        "0.4742603082, 0.4802636544, 0.4955135334, 0.5278660893, 0.5905187779, 0.7397624893, 1.194850937", \
                        "0.5677711467, 0.5744336246, 0.5914851906, 0.6278224031, 0.6961981949, 0.8479952244, 1.303224497");
                }
                rise_transition ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.02198352444, 0.02478562543, 0.03337909546, 0.05992356227, 0.1483167567, 0.43957876, 1.369433951", \
                        "0.02198018226, 0.02479879625, 0.0333723056, 0.05992603849, 0.1483200998, 0.4395777148, 1.369433832", \
                        "0.0219672354, 0.02481395034, 0.03337487475, 0.05994043892, 0.1483245011, 0.4395775687, 1.369433824", \
                        "0.02207980864, 0.02493622301, 0.03351801323, 0.06004696365, 0.1483491743, 0.4395792282, 1.36943375", \
                        "0.02807058701, 0.03064591097, 0.03838858237, 0.06317386867, 0.1492096133, 0.4395919189, 1.369433879", \
                        "0.03459792675, 0.03735012421, 0.04497554225, 0.06810621067, 0.1514593981, 0.4399709633, 1.36943394", \
                        "0.04012613437, 0.04312799717, 0.0510570602, 0.07323851546, 0.1536348142, 0.4405425064, 1.369435119", \
                        "0.05051433465, 0.05410627164, 0.06315468836, 0.08493928525, 0.1594437862, 0.4418360723, 1.369970954", \
                        "0.05903177381, 0.0630873261, 0.07325376584, 0.09595799466, 0.1660928564, 0.4430290089, 1.370512113");
                }
                fall_transition ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.02306704394, 0.0254364515, 0.03194921967, 0.04980617009, 0.1043828174, 0.2872618278, 0.8859438233", \
                        "0.02306658299, 0.02543932672, 0.0319352116, 0.04980819837, 0.1043847858, 0.2872613563, 0.885943246", \
                        "0.02306295888, 0.02543868438, 0.03195298361, 0.04982157996, 0.1043904975, 0.2872608761, 0.885943372", \
                        "0.02306969636, 0.02547116719, 0.03198915116, 0.04989363267, 0.1044258687, 0.2872622589, 0.8859431031", \
                        "0.02524405203, 0.0274836986, 0.03363713194, 0.0508990851, 0.1048056389, 0.2873053129, 0.8859432581", \
                        "0.0314595223, 0.03395062618, 0.04033735002, 0.05675083434, 0.1080123258, 0.2877761846, 0.8859457152", \
                        "0.03690144753, 0.03962741923, 0.04648863336, 0.06284706809, 0.1123531657, 0.2892587384, 0.8859561322", \
                        "0.04752682689, 0.05067272857, 0.05862850686, 0.07609430418, 0.1224851146, 0.2933296207, 0.8867257138", \
                        "0.05648069275, 0.0599276276, 0.0687657978, 0.08777001068, 0.1329007381, 0.297296987, 0.8877929234");
                }
                ocv_sigma_cell_rise ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.005047814547, 0.005154418404, 0.00539020991, 0.005752549907, 0.006130517441, 0.007108937643, 0.0129189983", \
                        "0.005357437749, 0.005462237458, 0.005697336205, 0.006065962277, 0.006435278176, 0.007374556914, 0.01306680986", \
                        "0.006051809083, 0.006160238403, 0.006397978652, 0.006777841639, 0.007136187513, 0.007991390141, 0.01342247076", \
                        "0.007853530763, 0.007957804122, 0.008194279879, 0.008565707155, 0.008886924036, 0.009581856282, 0.01442446562", \
                        "0.01613294511, 0.01616369368, 0.01624862213, 0.01642787945, 0.0165529859, 0.01698314309, 0.02014415203", \
                        "0.02566192856, 0.02570186248, 0.02579451414, 0.02599567316, 0.02623088862, 0.02643262963, 0.02859762637", \
                        "0.03488181205, 0.03493109086, 0.03504682516, 0.03528137888, 0.03556057089, 0.03577412142, 0.03734920562", \
                        "0.05514634492, 0.05521762152, 0.05540463712, 0.05577555528, 0.05620363659, 0.05638772869, 0.05735330237", \
                        "0.07433539538, 0.07442707141, 0.07468228439, 0.07521213597, 0.07585285561, 0.07603383682, 0.07675180078");
                }
                ocv_sigma_cell_rise ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.005769888944, 0.005895220431, 0.006165596497, 0.006586032656, 0.006998832064, 0.007900046848, 0.01346702694", \
                        "0.006059362212, 0.00618726104, 0.0064575456, 0.006879377478, 0.007291833326, 0.008163037089, 0.01362300078", \
                        "0.006757008646, 0.006881299153, 0.007155282843, 0.007586352322, 0.00799226377, 0.008793401522, 0.01400766339", \
                        "0.008429776763, 0.008562768901, 0.008849798378, 0.009288487808, 0.009664120562, 0.01032725633, 0.01501441893", \
                        "0.01641771942, 0.01644514339, 0.01653497945, 0.01672043134, 0.01687971306, 0.01732077797, 0.02049030425", \
                        "0.02619204093, 0.0262253485, 0.026317741, 0.0265189823, 0.0267683773, 0.02697732596, 0.02914737851", \
                        "0.03572092816, 0.03576043898, 0.03586894725, 0.03609368371, 0.03638455763, 0.03654010941, 0.03818225561", \
                        "0.05692309986, 0.05698219957, 0.05713962823, 0.05746409405, 0.05787863503, 0.05808278464, 0.05904237614", \
                        "0.07725845225, 0.07733373061, 0.07754610684, 0.07799567515, 0.07858655717, 0.07880313444, 0.07946508903");
                }
                ocv_sigma_cell_fall ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.003022057065, 0.003084666373, 0.003238470961, 0.003695573103, 0.005095876811, 0.01020628597, 0.02765621484", \
                        "0.003050225277, 0.003109683063, 0.003263563736, 0.003718558588, 0.005117775518, 0.01021785104, 0.02766070674", \
                        "0.003125270595, 0.00318822474, 0.003339230872, 0.003789650167, 0.005172841384, 0.01024659066, 0.02767146554", \
                        "0.003308933456, 0.003367843088, 0.00352356307, 0.003961111873, 0.005307003112, 0.01031579471, 0.02769680045", \
                        "0.004301198211, 0.004319705438, 0.004365557386, 0.004689860917, 0.005900137351, 0.01070953211, 0.02793897394", \
                        "0.006332941254, 0.006355973206, 0.006373469267, 0.006520862592, 0.007404361078, 0.01172087506, 0.02856963649", \
                        "0.008352320488, 0.008368452836, 0.008391361728, 0.00846198761, 0.009152910023, 0.01297620965, 0.02931337963", \
                        "0.01298158466, 0.01301375533, 0.01304972307, 0.01306391496, 0.01342738544, 0.01642228997, 0.03134215284", \
                        "0.01774431159, 0.01778116091, 0.01783363073, 0.01781681452, 0.0179679772, 0.02030374268, 0.03384851778");
                }
                ocv_sigma_cell_fall ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.002968056337, 0.003021030337, 0.003195501268, 0.003679691967, 0.005112009154, 0.01033024093, 0.02820549619", \
                        "0.002998256642, 0.00305463298, 0.0032379964, 0.00370846334, 0.005135155541, 0.01034197481, 0.02821019367", \
                        "0.003078330862, 0.003133400784, 0.003310895691, 0.003781278178, 0.005192850704, 0.01037144892, 0.02822129922", \
                        "0.003269289206, 0.003341921423, 0.003506729306, 0.003965404707, 0.00533399296, 0.01044360972, 0.02824770202", \
                        "0.004228899388, 0.004230341605, 0.004308960283, 0.004671949618, 0.005902487517, 0.01080185894, 0.02845081987", \
                        "0.006251130827, 0.006275117349, 0.006321083835, 0.006506156704, 0.00739615578, 0.01178870092, 0.02903305957", \
                        "0.008314596478, 0.008349655671, 0.008387595567, 0.008500503191, 0.009206467388, 0.01305926624, 0.02975111704", \
                        "0.01330504637, 0.01334070978, 0.01338561, 0.01341579337, 0.01377880446, 0.01673015335, 0.03183159958", \
                        "0.01879609616, 0.01882824161, 0.01885659661, 0.01881026017, 0.01890038216, 0.02111926735, 0.03460188644");
                }
                ocv_sigma_rise_transition ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.0009248190338, 0.0009060654908, 0.0009403587325, 0.0009555514832, 0.001609619793, 0.004856494179, 0.01521453409", \
                        "0.0009278432967, 0.0009339439858, 0.0009506621327, 0.0009555425093, 0.001621919191, 0.004853853838, 0.01521442763", \
                        "0.0009020322206, 0.0009193012012, 0.0009438763952, 0.000951005169, 0.001625681023, 0.004853609477, 0.01521441971", \
                        "0.0007006163739, 0.0007907310726, 0.0008212998422, 0.0009165763859, 0.00162050998, 0.004858573014, 0.01521497039", \
                        "0.0002364535763, 0.0002678214792, 0.0003303202401, 0.0005840946519, 0.001562982099, 0.004853448166, 0.01521447966", \
                        "0.0003433238909, 0.0003161757674, 0.0003887653537, 0.0005638436899, 0.001531457346, 0.004839768904, 0.01521453701", \
                        "0.0005102460131, 0.0004538212627, 0.0004848513428, 0.0006389288701, 0.001511190031, 0.004834820156, 0.01521410453", \
                        "0.0009426162081, 0.0009272853616, 0.0008795673625, 0.0009393485942, 0.001480241497, 0.004830329165, 0.01520416706", \
                        "0.001371101002, 0.001354397866, 0.001336502751, 0.00140150622, 0.001559453896, 0.004797982793, 0.01520489549");
                }
                ocv_sigma_rise_transition ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.001041217883, 0.001077014285, 0.001077501509, 0.001069043908, 0.001673521137, 0.004924977437, 0.01542596853", \
                        "0.001041196701, 0.001077512149, 0.001077104831, 0.001062394379, 0.001665499079, 0.004928533603, 0.0154259227", \
                        "0.001060636083, 0.001067965933, 0.001090087116, 0.001059057012, 0.001662687806, 0.004928959068, 0.01542592135", \
                        "0.0009717110479, 0.000949432061, 0.0009913292498, 0.001034356098, 0.001659478663, 0.004925862547, 0.0154261249", \
                        "0.0002268975929, 0.000265100257, 0.0003558268358, 0.000551679628, 0.001576717035, 0.004927093017, 0.01542596206", \
                        "0.0002793893485, 0.000327517904, 0.0003708686349, 0.0006119327031, 0.001555935435, 0.004913473565, 0.01542599914", \
                        "0.0003826445078, 0.0004023814966, 0.0004476886879, 0.0006240514604, 0.001534170232, 0.004907758869, 0.0154257015", \
                        "0.0006900858307, 0.0006950415194, 0.0007263522069, 0.0008530404845, 0.001507679556, 0.00489588609, 0.01541543505", \
                        "0.001060906097, 0.001059286392, 0.001099771612, 0.001223031945, 0.001567140059, 0.004867951673, 0.01541577477");
                }
                ocv_sigma_fall_transition ("utsig_delay_9x7") {
                    sigma_type : "early";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.0003931087733, 0.0004035052898, 0.0005270430958, 0.001077461414, 0.003355911587, 0.01093725825, 0.0343947221", \
                        "0.0003853303022, 0.0004064701607, 0.0005007602967, 0.001074694832, 0.003365001415, 0.01093756332, 0.03439271689", \
                        "0.0003806405005, 0.0004121786419, 0.0005251197688, 0.001084424844, 0.003367823987, 0.01093677243, 0.03439308519", \
                        "0.0003828359865, 0.0004242251653, 0.0005321768355, 0.001099453721, 0.003368098384, 0.01093636583, 0.03439233934", \
                        "0.0001104945673, 0.000109732203, 0.0001522938502, 0.0008829434614, 0.003291260189, 0.01092631885, 0.03439220294", \
                        "0.0001051170684, 0.0001396386209, 0.0001452857963, 0.0004560321301, 0.002973643132, 0.01084225986, 0.03439378454", \
                        "0.0002001312836, 0.0002231515785, 0.0002298931781, 0.000251892305, 0.002733079444, 0.01071362129, 0.03439026056", \
                        "0.0005628006194, 0.0005708199776, 0.0005983508928, 0.0006333173966, 0.002035212585, 0.01046791888, 0.03432962399", \
                        "0.001043655694, 0.00107016961, 0.001119020254, 0.001227709722, 0.001653840101, 0.0100645629, 0.03431789776");
                }
                ocv_sigma_fall_transition ("utsig_delay_9x7") {
                    sigma_type : "late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.0004650270896, 0.0004989367606, 0.0006023876304, 0.001223268229, 0.003505706242, 0.01124830943, 0.03533434577", \
                        "0.0004624841884, 0.0004839985207, 0.0006377624428, 0.001224132297, 0.003496278466, 0.01124885911, 0.03533542051", \
                        "0.0004684971639, 0.0004905260628, 0.0005682156808, 0.00122304421, 0.003478643147, 0.01124851722, 0.03533497105", \
                        "0.0004486726625, 0.0004363235033, 0.0005740142238, 0.001208357131, 0.003476879115, 0.01124844977, 0.03533586187", \
                        "0.0001460073206, 0.0001829091532, 0.0002825790267, 0.001042794529, 0.003434602796, 0.01124005101, 0.03533580874", \
                        "0.0002952853191, 0.000291069955, 0.0002685698758, 0.0006744914297, 0.003185008415, 0.01116503604, 0.03533350451", \
                        "0.0003489386648, 0.0003746704131, 0.0004344982301, 0.0004259079727, 0.002962520436, 0.01104577006, 0.03533061507", \
                        "0.0005529094291, 0.0005800835848, 0.0006921070525, 0.0006012313159, 0.002357887297, 0.01084417581, 0.03527156418", \
                        "0.0008838112268, 0.0008925789789, 0.0009991162721, 0.001093921116, 0.00191522703, 0.01049074409, 0.03526386996");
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
            capacitance : 0.002072147311;
            rise_capacitance : 0.002072509269;
            fall_capacitance : 0.002071785353;
            clock : "true";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002152388042;
            rise_capacitance : 0.002152554522;
            fall_capacitance : 0.002152221562;
            clock : "false";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.00377661327;
            rise_capacitance : 0.00379039046;
            fall_capacitance : 0.003762836081;
            clock : "false";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2833076875;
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
                    values("0.3188777642, 0.3262543692, 0.3436253174, 0.3825552254, 0.4781115359, 0.7460207363, 1.529053951", \
                        "0.3236010734, 0.3309770184, 0.3483492421, 0.387278938, 0.482835527, 0.7507443534, 1.533777393", \
                        "0.3346649205, 0.3420377042, 0.3594102175, 0.3983403396, 0.4938976905, 0.7618063714, 1.544839049", \
                        "0.3599767157, 0.3673512454, 0.3847252479, 0.4236566941, 0.5192141684, 0.787123103, 1.570155936", \
                        "0.4063145375, 0.4136891074, 0.4310641339, 0.4699965243, 0.5655540078, 0.8334637829, 1.616497557", \
                        "0.4696866651, 0.4770679034, 0.4944475835, 0.5333845469, 0.6289402317, 0.8968528493, 1.679890722", \
                        "0.5427594247, 0.5501456998, 0.5675379499, 0.6064857315, 0.7020432575, 0.9699576592, 1.753005496");
                }
                cell_fall ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.3806714466, 0.3879181228, 0.4039789155, 0.4352769809, 0.4950942242, 0.6248118671, 0.9688326906", \
                        "0.3853548467, 0.3925984682, 0.4086634575, 0.4399614177, 0.4997794261, 0.6294959661, 0.9735182873", \
                        "0.396247081, 0.4034877642, 0.4195514992, 0.4508532359, 0.5106690649, 0.6403861424, 0.984408122", \
                        "0.4211170528, 0.4283630855, 0.4444281662, 0.4757258559, 0.5355439536, 0.6652615396, 1.009283168", \
                        "0.4660312315, 0.4732735915, 0.4893394331, 0.5206422056, 0.5804615102, 0.7101798316, 1.054200748", \
                        "0.5267885008, 0.5340311425, 0.5500980036, 0.5814064533, 0.6412275174, 0.7709427562, 1.11496271", \
                        "0.5952284677, 0.6024742759, 0.6185475404, 0.64985708, 0.7096839848, 0.8394055043, 1.183426171");
                }
                rise_transition ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.03047366763, 0.03608663716, 0.05085023473, 0.09111785913, 0.2134969885, 0.5895536719, 1.704303404", \
                        "0.03045888831, 0.03606722266, 0.05085391689, 0.09111891404, 0.2134974131, 0.5895535785, 1.704303419", \
                        "0.03047500939, 0.03611018265, 0.05085131301, 0.09111668407, 0.2134948847, 0.5895545399, 1.704303036", \
                        "0.03046590351, 0.03611179468, 0.05085163091, 0.09112152162, 0.2134974336, 0.5895547105, 1.704303211", \
                        "0.03048830529, 0.03612203629, 0.05086180805, 0.09112391496, 0.2134981742, 0.5895550419, 1.704303043", \
                        "0.03050273355, 0.03610960638, 0.05088486405, 0.09113418404, 0.2135054383, 0.5895566643, 1.70430336", \
                        "0.03055709657, 0.03619862584, 0.05092088355, 0.09117573993, 0.21352263, 0.5895583524, 1.704302898");
                }
                fall_transition ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.0339063621, 0.03809115994, 0.04738999484, 0.0674569759, 0.1164930501, 0.2563582598, 0.693938734", \
                        "0.03390860999, 0.03808647149, 0.04738432387, 0.06745978075, 0.116487743, 0.2563571453, 0.6939383003", \
                        "0.03389294704, 0.03809174869, 0.04739420323, 0.06746388488, 0.1164891334, 0.2563570639, 0.6939383334", \
                        "0.03390892926, 0.03809706194, 0.04738713241, 0.06745877827, 0.116493939, 0.2563566243, 0.6939380621", \
                        "0.03390830757, 0.03809318125, 0.04739893175, 0.06746498124, 0.1164902369, 0.2563584734, 0.6939387422", \
                        "0.03390321541, 0.03809905751, 0.04740231513, 0.06747149872, 0.116495758, 0.2563598901, 0.6939389339", \
                        "0.03391452041, 0.03811951642, 0.04741982334, 0.06747246251, 0.1164978742, 0.2563588334, 0.6939391373");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("utsig_delay_9x8") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.215964, 0.322276");
                    values("0.1921395764, 0.1996862532, 0.21658417, 0.2499876582, 0.3132309325, 0.4420989723, 0.6041813335, 0.6871889685", \
                        "0.1972070485, 0.2047615003, 0.2216649283, 0.2550857387, 0.3183559281, 0.4472456097, 0.6098375662, 0.6957277473", \
                        "0.209907025, 0.2174598573, 0.2343614321, 0.2677821864, 0.3310772415, 0.4600209086, 0.6237309736, 0.7160334577", \
                        "0.241030477, 0.2485828117, 0.2654792937, 0.2988724166, 0.3621647479, 0.491200475, 0.6569136749, 0.7624620387", \
                        "0.3161619765, 0.3236902111, 0.3405310336, 0.3738187386, 0.4370356822, 0.56601945, 0.7343108604, 0.8629270813", \
                        "0.4034477586, 0.4109998967, 0.4278484653, 0.4611363181, 0.5243165239, 0.6527955657, 0.8223567268, 0.9677257977", \
                        "0.4824613085, 0.4908236165, 0.509229896, 0.5445282081, 0.6086670747, 0.7364032955, 0.9064657733, 1.061813556", \
                        "0.635494278, 0.6453483383, 0.6670994618, 0.7084672431, 0.7790691412, 0.9063971743, 1.076676888, 1.242291395", \
                        "0.7648640199, 0.775875085, 0.8002768935, 0.8467808299, 0.9233445113, 1.049588483, 1.220180999, 1.38911062");
                }
                fall_transition ("utsig_delay_9x8") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.215964, 0.322276");
                    values("0.03555490997, 0.04003899013, 0.05018221972, 0.07286111102, 0.1185749083, 0.2602006511, 0.4733838168, 0.7006191685", \
                        "0.03556042592, 0.04005843657, 0.05019218785, 0.07286811503, 0.1186080499, 0.2601495632, 0.4732259632, 0.7000553977", \
                        "0.03557924726, 0.04007823729, 0.0502146234, 0.07288743053, 0.1186552415, 0.2600775412, 0.4729430086, 0.6988854676", \
                        "0.03558963126, 0.04008411072, 0.05023004929, 0.07291632231, 0.1188447403, 0.2598231556, 0.4721935357, 0.6963065648", \
                        "0.03553590266, 0.04002377579, 0.05020327722, 0.07296362422, 0.1196468979, 0.2588208506, 0.4700903136, 0.6916628553", \
                        "0.03684111467, 0.04111292043, 0.05096152206, 0.07345763947, 0.1211172825, 0.2572931099, 0.4680433661, 0.6897668441", \
                        "0.04258559646, 0.0470286293, 0.05682570468, 0.07803628669, 0.123978743, 0.2558781899, 0.4668401792, 0.6891668194", \
                        "0.05422780247, 0.05932188068, 0.07049944985, 0.09343476419, 0.1343772476, 0.2545101384, 0.4661951949, 0.6888982526", \
                        "0.0642490689, 0.0698332531, 0.08222216676, 0.1071891028, 0.1418539548, 0.2538285091, 0.4667131901, 0.6893931925");
                }
            }
        }
    }
}
