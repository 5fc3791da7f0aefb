step.sp: synthetic step bench run, 23 ones of 48, V_N 0.03262311220396069
Vclk clk 0 PULSE(0 1.2 0 5e-09 5e-09 4.832812500000001e-07 9.765625e-07)
Vreset reset 0 PWL(0 1.2 9.815625e-07 1.2 9.865625e-07 0)
Vbit bit 0 PWL(0.0 0.0 1.958125e-06 0.0 1.963125e-06 1.2 1.46534375e-05 1.2 1.46584375e-05 0.0 2.63721875e-05 0.0 2.63771875e-05 1.2 2.734875e-05 1.2 2.7353750000000002e-05 0.0 3.1255e-05 0.0 3.126e-05 1.2 3.22315625e-05 1.2 3.22365625e-05 0.0 3.41846875e-05 0.0 3.4189687500000005e-05 1.2 3.516125e-05 1.2 3.5166250000000006e-05 0.0 3.7114374999999996e-05 0.0 3.7119375e-05 1.2 3.80909375e-05 1.2 3.80959375e-05 0.0 3.90675e-05 0.0 3.90725e-05 1.2 4.00440625e-05 1.2 4.00490625e-05 0.0 4.1020625e-05 0.0 4.1025625000000004e-05 1.2 4.2973749999999995e-05 1.2 4.297875e-05 0.0 4.3950312499999996e-05 0.0 4.39553125e-05 1.2 4.59034375e-05 1.2 4.59084375e-05 0.0 4.688e-05 0.0 4.6885e-05 1.2)
Voutp outp 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.439125486272 2.44640625e-06 0.439125486272 2.45140625e-06 0.4437986068590726 3.42296875e-06 0.4437986068590726 3.42796875e-06 0.4484602411961294 4.3995312500000005e-06 0.4484602411961294 4.40453125e-06 0.4531104175156838 5.37609375e-06 0.4531104175156838 5.38109375e-06 0.4577491639808553 6.3526562500000005e-06 0.4577491639808553 6.3576562500000005e-06 0.4623765086855402 7.32921875e-06 0.4623765086855402 7.33421875e-06 0.4669924796545817 8.305781250000001e-06 0.4669924796545817 8.310781250000002e-06 0.4715971048439395 9.282343750000002e-06 0.4715971048439395 9.287343750000003e-06 0.4761904121408594 1.0258906250000001e-05 0.4761904121408594 1.0263906250000002e-05 0.4807724293640419 1.123546875e-05 0.4807724293640419 1.1240468750000001e-05 0.48534318426381085 1.2212031250000001e-05 0.48534318426381085 1.2217031250000002e-05 0.48990270452228146 1.3188593750000002e-05 0.48990270452228146 1.3193593750000003e-05 0.49445101775352795 1.4165156250000002e-05 0.49445101775352795 1.4170156250000002e-05 0.5551680483437474 1.514171875e-05 0.5551680483437474 1.5146718750000001e-05 0.5502221128951185 1.611828125e-05 0.5502221128951185 1.6123281250000002e-05 0.5452838043757074 1.7094843750000002e-05 0.5452838043757074 1.7099843750000003e-05 0.5403531110243318 1.8071406250000003e-05 0.5403531110243318 1.8076406250000004e-05 0.5354300210979456 1.904796875e-05 0.5354300210979456 1.905296875e-05 0.5305145228716113 2.002453125e-05 0.5305145228716113 2.0029531250000002e-05 0.525606604638472 2.1001093750000003e-05 0.525606604638472 2.1006093750000003e-05 0.5207062547097231 2.197765625e-05 0.5207062547097231 2.198265625e-05 0.5158134614145855 2.295421875e-05 0.5158134614145855 2.295921875e-05 0.5109282131002765 2.3930781250000002e-05 0.5109282131002765 2.3935781250000003e-05 0.5060504981319831 2.4907343750000003e-05 0.5060504981319831 2.4912343750000003e-05 0.5011803048928337 2.5883906250000003e-05 0.5011803048928337 2.5888906250000004e-05 0.4963176217838706 2.686046875e-05 0.4963176217838706 2.6865468750000002e-05 0.5570195626351125 2.7837031250000002e-05 0.5570195626351125 2.7842031250000003e-05 0.5520707720403555 2.8813593750000003e-05 0.5520707720403555 2.8818593750000003e-05 0.531540713591388 2.979015625e-05 0.531540713591388 2.979515625e-05 0.5110100798901829 3.076671875e-05 0.5110100798901829 3.0771718749999995e-05 0.49047887092062137 3.174328125e-05 0.49047887092062137 3.1748281249999996e-05 0.5354891520722218 3.271984375e-05 0.5354891520722218 3.272484375e-05 0.5149586290062629 3.369640625e-05 0.5149586290062629 3.370140625e-05 0.4944275306750477 3.467296875e-05 0.4944275306750477 3.467796875e-05 0.539412090335981 3.564953125e-05 0.539412090335981 3.565453125e-05 0.5188816771907523 3.6626093749999996e-05 0.5188816771907523 3.6631093749999993e-05 0.49835068878334715 3.760265625e-05 0.49835068878334715 3.7607656249999994e-05 0.5433096930708262 3.857921875e-05 0.5433096930708262 3.8584218749999995e-05 0.4981368375410124 3.955578125e-05 0.4981368375410124 3.9560781249999996e-05 0.5182827223038604 4.053234375e-05 0.5182827223038604 4.053734375e-05 0.4730469494700779 4.150890625e-05 0.4730469494700779 4.151390625e-05 0.4932938968038735 4.248546875e-05 0.4932938968038735 4.249046875e-05 0.5134592890288695 4.3462031249999995e-05 0.5134592890288695 4.346703124999999e-05 0.46821139018030233 4.4438593749999996e-05 0.46821139018030233 4.4443593749999994e-05 0.48847781524362827 4.541515625e-05 0.48847781524362827 4.5420156249999994e-05 0.5086626067414706 4.639171875e-05 0.5086626067414706 4.6396718749999995e-05 0.4634026491295665 4.736828125e-05 0.4634026491295665 4.7373281249999996e-05 0.4836884438980197)
Voutn outn 0 PWL(0.0 0.5 1.46984375e-06 0.5 1.47484375e-06 0.560874513728 2.44640625e-06 0.560874513728 2.45140625e-06 0.5562013931409274 3.42296875e-06 0.5562013931409274 3.42796875e-06 0.5515397588038706 4.3995312500000005e-06 0.5515397588038706 4.40453125e-06 0.5468895824843162 5.37609375e-06 0.5468895824843162 5.38109375e-06 0.5422508360191447 6.3526562500000005e-06 0.5422508360191447 6.3576562500000005e-06 0.5376234913144597 7.32921875e-06 0.5376234913144597 7.33421875e-06 0.5330075203454183 8.305781250000001e-06 0.5330075203454183 8.310781250000002e-06 0.5284028951560605 9.282343750000002e-06 0.5284028951560605 9.287343750000003e-06 0.5238095878591406 1.0258906250000001e-05 0.5238095878591406 1.0263906250000002e-05 0.5192275706359581 1.123546875e-05 0.5192275706359581 1.1240468750000001e-05 0.5146568157361892 1.2212031250000001e-05 0.5146568157361892 1.2217031250000002e-05 0.5100972954777185 1.3188593750000002e-05 0.5100972954777185 1.3193593750000003e-05 0.505548982246472 1.4165156250000002e-05 0.505548982246472 1.4170156250000002e-05 0.4448319516562526 1.514171875e-05 0.4448319516562526 1.5146718750000001e-05 0.44977788710488154 1.611828125e-05 0.44977788710488154 1.6123281250000002e-05 0.4547161956242926 1.7094843750000002e-05 0.4547161956242926 1.7099843750000003e-05 0.4596468889756682 1.8071406250000003e-05 0.4596468889756682 1.8076406250000004e-05 0.46456997890205437 1.904796875e-05 0.46456997890205437 1.905296875e-05 0.4694854771283887 2.002453125e-05 0.4694854771283887 2.0029531250000002e-05 0.4743933953615281 2.1001093750000003e-05 0.4743933953615281 2.1006093750000003e-05 0.47929374529027685 2.197765625e-05 0.47929374529027685 2.198265625e-05 0.48418653858541455 2.295421875e-05 0.48418653858541455 2.295921875e-05 0.4890717868997235 2.3930781250000002e-05 0.4890717868997235 2.3935781250000003e-05 0.4939495018680169 2.4907343750000003e-05 0.4939495018680169 2.4912343750000003e-05 0.49881969510716634 2.5883906250000003e-05 0.49881969510716634 2.5888906250000004e-05 0.5036823782161294 2.686046875e-05 0.5036823782161294 2.6865468750000002e-05 0.44298043736488746 2.7837031250000002e-05 0.44298043736488746 2.7842031250000003e-05 0.44792922795964457 2.8813593750000003e-05 0.44792922795964457 2.8818593750000003e-05 0.468459286408612 2.979015625e-05 0.468459286408612 2.979515625e-05 0.4889899201098172 3.076671875e-05 0.4889899201098172 3.0771718749999995e-05 0.5095211290793786 3.174328125e-05 0.5095211290793786 3.1748281249999996e-05 0.46451084792777814 3.271984375e-05 0.46451084792777814 3.272484375e-05 0.48504137099373706 3.369640625e-05 0.48504137099373706 3.370140625e-05 0.5055724693249524 3.467296875e-05 0.5055724693249524 3.467796875e-05 0.46058790966401897 3.564953125e-05 0.46058790966401897 3.565453125e-05 0.4811183228092477 3.6626093749999996e-05 0.4811183228092477 3.6631093749999993e-05 0.5016493112166529 3.760265625e-05 0.5016493112166529 3.7607656249999994e-05 0.4566903069291738 3.857921875e-05 0.4566903069291738 3.8584218749999995e-05 0.5018631624589875 3.955578125e-05 0.5018631624589875 3.9560781249999996e-05 0.48171727769613953 4.053234375e-05 0.48171727769613953 4.053734375e-05 0.526953050529922 4.150890625e-05 0.526953050529922 4.151390625e-05 0.5067061031961265 4.248546875e-05 0.5067061031961265 4.249046875e-05 0.4865407109711305 4.3462031249999995e-05 0.4865407109711305 4.346703124999999e-05 0.5317886098196977 4.4438593749999996e-05 0.5317886098196977 4.4443593749999994e-05 0.5115221847563718 4.541515625e-05 0.5115221847563718 4.5420156249999994e-05 0.4913373932585294 4.639171875e-05 0.4913373932585294 4.6396718749999995e-05 0.5365973508704335 4.736828125e-05 0.5365973508704335 4.7373281249999996e-05 0.5163115561019803)
Vvin vin_src 0 PWL(0.0 0.772 1.3427734375e-05 0.772 1.3432734375000001e-05 0.428 2.8076171875e-05 0.428 2.8081171875000002e-05 0.524 3.7841796875e-05 0.524 3.7846796875e-05 0.676)
Vvrefp vrefp_src 0 0.8
Vvrefn vrefn_src 0 0.4
.control
set num_threads=1
tran 2.44140625e-07 4.8583984375e-05
write step.raw v(clk) v(reset) v(bit) v(outp) v(outn) v(vin_src) v(vrefp_src) v(vrefn_src)
.endc
.end
