library ("utsig_sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    comment : "Utsig 0.1.0 nominal tables at the tt corner by `utsig run`, sources of commit e43d324b0a68d50a9cf95deec1686a79974650f2";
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
            capacitance : 0.002310882274;
            rise_capacitance : 0.002310920746;
            fall_capacitance : 0.002310843801;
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
                    values("0.08732463872, 0.09111334616, 0.1011543141, 0.1261540557, 0.1934875285, 0.3994971205, 1.052190139", \
                        "0.09191727049, 0.0957167115, 0.1057386819, 0.1307589492, 0.1981014739, 0.4040959149, 1.056787425", \
                        "0.1027869113, 0.1065867561, 0.1166150301, 0.1415859873, 0.2089389411, 0.4150072982, 1.067709066", \
                        "0.1288273373, 0.1325948487, 0.1425712736, 0.1674100249, 0.2346673379, 0.4408700455, 1.093684127", \
                        "0.1771594039, 0.1815599758, 0.1926298698, 0.2187032124, 0.2863156752, 0.4924678198, 1.14541109", \
                        "0.2131776552, 0.2183186938, 0.2310838502, 0.2592548672, 0.3279822412, 0.5341656979, 1.187024682", \
                        "0.2390234903, 0.2448001475, 0.2590793896, 0.2894920467, 0.3594121998, 0.5657138934, 1.218381265", \
                        "0.2785018182, 0.285397368, 0.3025014709, 0.3379720219, 0.4113807878, 0.6173860673, 1.270081225", \
                        "0.302391717, 0.3100643847, 0.3293615263, 0.3692836205, 0.4469005665, 0.6529574419, 1.305536128");
                }
                cell_fall ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.1103586971, 0.1141694268, 0.1240094663, 0.1467203966, 0.1994652298, 0.3449644815, 0.8001739996", \
                        "0.1158878867, 0.1197032904, 0.1295333169, 0.1522456457, 0.2050162109, 0.3505177493, 0.8057251422", \
                        "0.1291456693, 0.1329251099, 0.1427763713, 0.1654623149, 0.2182161665, 0.3637364661, 0.8189554316", \
                        "0.1609866966, 0.1647852539, 0.1745953094, 0.1972012066, 0.2499473663, 0.3955323333, 0.8507892382", \
                        "0.2340154508, 0.2379560109, 0.2479203273, 0.2706929569, 0.3235796146, 0.4693166249, 0.9246792138", \
                        "0.3038500307, 0.3083876373, 0.3199592968, 0.3450102083, 0.3998060415, 0.545786452, 1.001065866", \
                        "0.3623980051, 0.3674780835, 0.3803242048, 0.4077808093, 0.4648481424, 0.6119348942, 1.066947325", \
                        "0.4742589722, 0.4802601189, 0.4954990349, 0.5278408649, 0.5905335957, 0.7397863442, 1.194867101", \
                        "0.5677887016, 0.5744315675, 0.5914751037, 0.6278108532, 0.696199828, 0.8480168837, 1.303239113");
                }
                rise_transition ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.02208302202, 0.02500712617, 0.03375967298, 0.06014898139, 0.1483273095, 0.4395940191, 1.369439402", \
                        "0.02209802783, 0.02508260276, 0.03367256856, 0.06014841807, 0.1483567837, 0.4395938704, 1.369438879", \
                        "0.02212590057, 0.02505591498, 0.03372505417, 0.06016246242, 0.1483612878, 0.4395907773, 1.369439589", \
                        "0.0222278026, 0.02516216472, 0.03395006815, 0.06023909398, 0.1483700624, 0.4395949767, 1.369438763", \
                        "0.02835157366, 0.03095909643, 0.03886208639, 0.06340155341, 0.1492732908, 0.439608408, 1.369438515", \
                        "0.03482464168, 0.03764094677, 0.04524235953, 0.06842011843, 0.1515283025, 0.4399826365, 1.369439673", \
                        "0.04032407985, 0.04335282451, 0.05134908575, 0.07353290686, 0.1537260491, 0.4405569488, 1.369438336", \
                        "0.05065647758, 0.05426659493, 0.06339628082, 0.08522015766, 0.1595888493, 0.4418462555, 1.369977566", \
                        "0.05922134648, 0.06328857987, 0.07343866741, 0.09618917182, 0.1662224101, 0.4430442728, 1.370516638");
                }
                fall_transition ("utsig_delay_9x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283");
                    values("0.02321799591, 0.02563254434, 0.03217920316, 0.05014943116, 0.1045316208, 0.2872894061, 0.8859561831", \
                        "0.02322258728, 0.02565764346, 0.0321772866, 0.05007844145, 0.1045301437, 0.2872761412, 0.8859545674", \
                        "0.02323655612, 0.02565165399, 0.03216231807, 0.05009763989, 0.1045165179, 0.2872890036, 0.8859544189", \
                        "0.02326316313, 0.02564331893, 0.03222761043, 0.05012458315, 0.1045305396, 0.2872930255, 0.8859523777", \
                        "0.02535293937, 0.02767516456, 0.03390304752, 0.0512203942, 0.104918376, 0.2873351095, 0.8859562827", \
                        "0.03164250503, 0.03416244987, 0.04060814514, 0.05705971102, 0.108174619, 0.2877986776, 0.8859550756", \
                        "0.03707997223, 0.03986681888, 0.04671464934, 0.06312331993, 0.1125137021, 0.2892893831, 0.8859670845", \
                        "0.04766201698, 0.05082146451, 0.05877426565, 0.07625151483, 0.1226666298, 0.2933808545, 0.8867371328", \
                        "0.05656771427, 0.06002477355, 0.068864325, 0.08790665513, 0.133050556, 0.2973483782, 0.8878024407");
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
            capacitance : 0.00207023837;
            rise_capacitance : 0.002070560909;
            fall_capacitance : 0.002069915831;
            clock : "true";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002150911644;
            rise_capacitance : 0.002151640172;
            fall_capacitance : 0.002150183117;
            clock : "false";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.003776415064;
            rise_capacitance : 0.003790310563;
            fall_capacitance : 0.003762519565;
            clock : "false";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2833068377;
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
                    values("0.3189925919, 0.3263708269, 0.3437722726, 0.3827066002, 0.478223879, 0.7461182005, 1.529145801", \
                        "0.3236771591, 0.331065348, 0.3484499759, 0.3873796962, 0.4829142219, 0.7508084567, 1.533835922", \
                        "0.3346622285, 0.3420454724, 0.3594532554, 0.3983847307, 0.4938950149, 0.7617914128, 1.544818477", \
                        "0.3600163438, 0.3673893146, 0.3848029853, 0.4237309446, 0.5192525901, 0.7871463751, 1.570173833", \
                        "0.4064131912, 0.4137918838, 0.4311953694, 0.4701259338, 0.5656587832, 0.8335598386, 1.616588883", \
                        "0.4697766157, 0.477160027, 0.4945710994, 0.5335018734, 0.6290282176, 0.8969277654, 1.679959554", \
                        "0.5428305887, 0.5502337216, 0.5676516982, 0.6066036131, 0.7021220535, 0.9700273249, 1.753069656");
                }
                cell_fall ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.3807746828, 0.3879956522, 0.4040641517, 0.4353843735, 0.4952233155, 0.6249259689, 0.9689412527", \
                        "0.3853990352, 0.3926245684, 0.4086731423, 0.4400070932, 0.4998669065, 0.6295454705, 0.9735713483", \
                        "0.3962069473, 0.4034216162, 0.4194818554, 0.4508201254, 0.510639649, 0.640356647, 0.9843950429", \
                        "0.4211260203, 0.4283647566, 0.444412688, 0.4757339804, 0.5355720843, 0.6652923797, 1.009307859", \
                        "0.4661321935, 0.4733655181, 0.4894372787, 0.5207421752, 0.5805762145, 0.7103034718, 1.054313926", \
                        "0.5268809429, 0.5341028002, 0.5501711143, 0.5814840615, 0.6413397797, 0.7710480067, 1.11505771", \
                        "0.5953125169, 0.6025322809, 0.618603439, 0.6499352972, 0.7097843887, 0.8395061092, 1.183516629");
                }
                rise_transition ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.03076679609, 0.03636065352, 0.05116238286, 0.09129441982, 0.2135187036, 0.5895580557, 1.704306887", \
                        "0.03073144196, 0.03635589414, 0.05110478776, 0.09129663673, 0.213518635, 0.5895577538, 1.704306952", \
                        "0.03076845038, 0.03634268637, 0.05116816091, 0.09129293898, 0.2135237765, 0.5895631394, 1.704306306", \
                        "0.03076525782, 0.03637251753, 0.0510921319, 0.09129808093, 0.2135287778, 0.5895580458, 1.704307017", \
                        "0.03072817001, 0.03638376072, 0.05105868424, 0.09130440938, 0.21352989, 0.5895618702, 1.704307647", \
                        "0.03076664186, 0.03639488332, 0.05117754602, 0.09130893949, 0.2135397674, 0.5895649854, 1.704305757", \
                        "0.03087528885, 0.03646688764, 0.05124749132, 0.09135268338, 0.2135607054, 0.5895651819, 1.704305878");
                }
                fall_transition ("utsig_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276");
                    values("0.03402476219, 0.03818964375, 0.04757698469, 0.0676677009, 0.1166322974, 0.2564088999, 0.6939494221", \
                        "0.03402024652, 0.0381915942, 0.04757398817, 0.06764694288, 0.1166324858, 0.2564062853, 0.6939482582", \
                        "0.03403694129, 0.03819310618, 0.04756833478, 0.06766863797, 0.1166338948, 0.2564115038, 0.6939445029", \
                        "0.03403635737, 0.03822474884, 0.04754568642, 0.06764997426, 0.1166419913, 0.2564143317, 0.6939460598", \
                        "0.03403795949, 0.03819134566, 0.04755229724, 0.06766242861, 0.1166394839, 0.2564133249, 0.6939464546", \
                        "0.03400709678, 0.03820456696, 0.04758612414, 0.06766147, 0.1166528852, 0.256416006, 0.6939461403", \
                        "0.03404373678, 0.03823912936, 0.04759622881, 0.06766803474, 0.1166464344, 0.2564176128, 0.6939468742");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("utsig_delay_9x8") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.215964, 0.322276");
                    values("0.1921472494, 0.1996909611, 0.216584881, 0.2500070383, 0.3132232603, 0.442108647, 0.6042018539, 0.687212825", \
                        "0.1971903752, 0.2047403383, 0.2216392468, 0.2550692446, 0.3183119476, 0.4472288177, 0.6098205103, 0.695712297", \
                        "0.2097444034, 0.2172820302, 0.2341857107, 0.267611593, 0.3308799759, 0.4598495918, 0.62356686, 0.7158551609", \
                        "0.2409666889, 0.248510196, 0.2654020024, 0.2988101882, 0.3620680464, 0.4911353866, 0.6568570409, 0.762399777", \
                        "0.3161493533, 0.3236652893, 0.3405134199, 0.3738079972, 0.4369929836, 0.5660134981, 0.7343060173, 0.8629202205", \
                        "0.4034109482, 0.4109919023, 0.4278299087, 0.4611364836, 0.5242950074, 0.6528162263, 0.8223718752, 0.9677397982", \
                        "0.482455965, 0.4907967879, 0.5092013887, 0.5445311653, 0.6086459757, 0.7364299275, 0.9064849312, 1.061831202", \
                        "0.6355002936, 0.6453409157, 0.6670718512, 0.7084598411, 0.7790338347, 0.9064274785, 1.076699762, 1.242312205", \
                        "0.7648655747, 0.7758701553, 0.800267458, 0.8467763146, 0.9232872931, 1.049616019, 1.220200073, 1.389127791");
                }
                fall_transition ("utsig_delay_9x8") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.215964, 0.322276");
                    values("0.03573221704, 0.04020915976, 0.05034613226, 0.07300282455, 0.1187298278, 0.260255703, 0.4733923686, 0.7006350358", \
                        "0.03574119997, 0.04020083534, 0.05039104571, 0.0730050844, 0.1187501061, 0.260213457, 0.4732467846, 0.7000720219", \
                        "0.03572848081, 0.04023724854, 0.0504100535, 0.07303202729, 0.1188061095, 0.2601366371, 0.4729608553, 0.6988965173", \
                        "0.03575170546, 0.0402630569, 0.05041000886, 0.0730619079, 0.1189911973, 0.2598778556, 0.4722187821, 0.6963230965", \
                        "0.03569875958, 0.04014181393, 0.05040952566, 0.07312290874, 0.1197801316, 0.2588717176, 0.4701340819, 0.6916951401", \
                        "0.03699704937, 0.0412754417, 0.05118961112, 0.07359980797, 0.1212255418, 0.2573599718, 0.4680908107, 0.6897854054", \
                        "0.04276838846, 0.04718473569, 0.05698277687, 0.07816527838, 0.1241021314, 0.2559401961, 0.4668736101, 0.6891812743", \
                        "0.05432121394, 0.05943973983, 0.0706254731, 0.09353362834, 0.1345037978, 0.2546073509, 0.4662186313, 0.6889106258", \
                        "0.06435949262, 0.06990435344, 0.0823329188, 0.1072382585, 0.142015413, 0.2539674801, 0.4667319452, 0.6894044541");
                }
            }
        }
    }
}
