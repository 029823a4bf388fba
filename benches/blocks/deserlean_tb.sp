deserlean_tb: eight deser4 + one wordclk (static flip-flops), 1.25 GHz CMOS clock, eight 1.25 Gb/s PRBS7 streams, 13-word check
* Stand-ins for the nine cml2cmos outputs: 0/{vdd} sources through 100 ohm (clock, 50 ps edges) and
* 200 ohm (data, 30 ps edges). ck rises (50 %) at t0 + n T, t0 = 1025 ps, T = 800 ps. The serial PRBS7
* (x^7 + x^6 + 1, seed 1111111) is split so that stream i carries serial bit 8m + i as its bit m, which
* changes (middle of its edge) at t0 + m T + 20, 26, 31, 37, 43, 49, 54, 60 ps for i = 0..7: the converter's delay after
* the CML streams change on the same 1.25 GHz edge, so every stream changes 20-60 ps after ck rises.
* deser4 samples on the falling edge of ck (mid-eye); wordclk counts on the same falling edge, so ckl rises a
* flop and its chain after a shift update, between two of them.
* Next stages: each q into one sg13g2_inv_1 (an input of the retiming logic), ck312 into one sg13g2_buf_4
* (root of the logic's clock tree); the cells carry their own wire estimates (Cw...).
* Check: at every ck312 rising edge tk with 8 ns < tk < tstop - 1.3 ns (13 edges in 51.5 ns), the 32 bits d[8k+i] = q_k of
* deser4 i, read at tk and at tk -/+ 1.2 ns, must be 32 consecutive serial PRBS7 bits 8 m0 + 32 w + j
* (j = 8k + i); m0 (the word lag, in stream bits) is found from the first word and then held: each later
* word must be the next 32 bits. Printed: words and bits checked, errors, m0, the ckl and ck312 edges
* against the ck edge at the bench's clock node, ckl's rise time, and the vdd current.
Vvdd vdd 0 {vdd}
Vck sck 0 PULSE(0 {vdd} 1000p 50p 50p 350p 800p)
Rck sck ck 100
Vd0 sd0 0 PWL( 0p {vdd} 1830p {vdd} 1860p 0 4230p 0 4260p {vdd} 5030p {vdd} 5060p 0
+ 5830p 0 5860p {vdd} 7430p {vdd} 7460p 0 9030p 0 9060p {vdd} 11430p {vdd} 11460p 0
+ 12230p 0 12260p {vdd} 13030p {vdd} 13060p 0 13830p 0 13860p {vdd} 14630p {vdd} 14660p 0
+ 16230p 0 16260p {vdd} 20230p {vdd} 20260p 0 21030p 0 21060p {vdd} 21830p {vdd} 21860p 0
+ 25030p 0 25060p {vdd} 27430p {vdd} 27460p 0 29830p 0 29860p {vdd} 30630p {vdd} 30660p 0
+ 32230p 0 32260p {vdd} 33030p {vdd} 33060p 0 34630p 0 34660p {vdd} 36230p {vdd} 36260p 0
+ 37030p 0 37060p {vdd} 38630p {vdd} 38660p 0 39430p 0 39460p {vdd} 40230p {vdd} 40260p 0
+ 41030p 0 41060p {vdd} 42630p {vdd} 42660p 0 43430p 0 43460p {vdd} 46630p {vdd} 46660p 0
+ 47430p 0 47460p {vdd} 49030p {vdd} 49060p 0 51430p 0 51460p {vdd} 53030p {vdd} 53060p 0
+ 53830p 0 53860p {vdd} 54630p {vdd} 54660p 0 56230p 0 56260p {vdd} 57030p {vdd} 57060p 0
+ 57830p 0 57860p {vdd} 60230p {vdd} 60260p 0 61030p 0 61060p {vdd} 63430p {vdd} 63460p 0
+ 65030p 0 65060p {vdd} 66630p {vdd} 66660p 0 68230p 0 68260p {vdd} 69030p {vdd} 69060p 0
+ 69830p 0 69860p {vdd} 70630p {vdd} 70660p 0 71430p 0 71460p {vdd} 72230p {vdd} 72260p 0
+ 73030p 0 73060p {vdd} 78630p {vdd} 78660p 0 83430p 0 83460p {vdd} 84230p {vdd} 84260p 0
+ 88230p 0 88260p {vdd} 89830p {vdd} 89860p 0)
Rd0 sd0 d0 200
Vd1 sd1 0 PWL( 0p {vdd} 1836p {vdd} 1866p 0 3436p 0 3466p {vdd} 7436p {vdd} 7466p 0
+ 8236p 0 8266p {vdd} 9036p {vdd} 9066p 0 12236p 0 12266p {vdd} 14636p {vdd} 14666p 0
+ 17036p 0 17066p {vdd} 17836p {vdd} 17866p 0 19436p 0 19466p {vdd} 20236p {vdd} 20266p 0
+ 21836p 0 21866p {vdd} 23436p {vdd} 23466p 0 24236p 0 24266p {vdd} 25836p {vdd} 25866p 0
+ 26636p 0 26666p {vdd} 27436p {vdd} 27466p 0 28236p 0 28266p {vdd} 29836p {vdd} 29866p 0
+ 30636p 0 30666p {vdd} 33836p {vdd} 33866p 0 34636p 0 34666p {vdd} 36236p {vdd} 36266p 0
+ 38636p 0 38666p {vdd} 40236p {vdd} 40266p 0 41036p 0 41066p {vdd} 41836p {vdd} 41866p 0
+ 43436p 0 43466p {vdd} 44236p {vdd} 44266p 0 45036p 0 45066p {vdd} 47436p {vdd} 47466p 0
+ 48236p 0 48266p {vdd} 50636p {vdd} 50666p 0 52236p 0 52266p {vdd} 53836p {vdd} 53866p 0
+ 55436p 0 55466p {vdd} 56236p {vdd} 56266p 0 57036p 0 57066p {vdd} 57836p {vdd} 57866p 0
+ 58636p 0 58666p {vdd} 59436p {vdd} 59466p 0 60236p 0 60266p {vdd} 65836p {vdd} 65866p 0
+ 70636p 0 70666p {vdd} 71436p {vdd} 71466p 0 75436p 0 75466p {vdd} 77036p {vdd} 77066p 0
+ 80236p 0 80266p {vdd} 81036p {vdd} 81066p 0 81836p 0 81866p {vdd} 82636p {vdd} 82666p 0
+ 85036p 0 85066p {vdd} 88236p {vdd} 88266p 0 89836p 0 89866p {vdd} 90636p {vdd} 90666p 0)
Rd1 sd1 d1 200
Vd2 sd2 0 PWL( 0p {vdd} 1841p {vdd} 1871p 0 4241p 0 4271p {vdd} 5041p {vdd} 5071p 0
+ 6641p 0 6671p {vdd} 7441p {vdd} 7471p 0 9041p 0 9071p {vdd} 10641p {vdd} 10671p 0
+ 11441p 0 11471p {vdd} 13041p {vdd} 13071p 0 13841p 0 13871p {vdd} 14641p {vdd} 14671p 0
+ 15441p 0 15471p {vdd} 17041p {vdd} 17071p 0 17841p 0 17871p {vdd} 21041p {vdd} 21071p 0
+ 21841p 0 21871p {vdd} 23441p {vdd} 23471p 0 25841p 0 25871p {vdd} 27441p {vdd} 27471p 0
+ 28241p 0 28271p {vdd} 29041p {vdd} 29071p 0 30641p 0 30671p {vdd} 31441p {vdd} 31471p 0
+ 32241p 0 32271p {vdd} 34641p {vdd} 34671p 0 35441p 0 35471p {vdd} 37841p {vdd} 37871p 0
+ 39441p 0 39471p {vdd} 41041p {vdd} 41071p 0 42641p 0 42671p {vdd} 43441p {vdd} 43471p 0
+ 44241p 0 44271p {vdd} 45041p {vdd} 45071p 0 45841p 0 45871p {vdd} 46641p {vdd} 46671p 0
+ 47441p 0 47471p {vdd} 53041p {vdd} 53071p 0 57841p 0 57871p {vdd} 58641p {vdd} 58671p 0
+ 62641p 0 62671p {vdd} 64241p {vdd} 64271p 0 67441p 0 67471p {vdd} 68241p {vdd} 68271p 0
+ 69041p 0 69071p {vdd} 69841p {vdd} 69871p 0 72241p 0 72271p {vdd} 75441p {vdd} 75471p 0
+ 77041p 0 77071p {vdd} 77841p {vdd} 77871p 0 80241p 0 80271p {vdd} 81041p {vdd} 81071p 0
+ 81841p 0 81871p {vdd} 83441p {vdd} 83471p 0 85041p 0 85071p {vdd} 87441p {vdd} 87471p 0
+ 88241p 0 88271p {vdd} 89041p {vdd} 89071p 0 89841p 0 89871p {vdd} 90641p {vdd} 90671p 0)
Rd2 sd2 d2 200
Vd3 sd3 0 PWL( 0p {vdd} 1847p {vdd} 1877p 0 2647p 0 2677p {vdd} 4247p {vdd} 4277p 0
+ 5047p 0 5077p {vdd} 8247p {vdd} 8277p 0 9047p 0 9077p {vdd} 10647p {vdd} 10677p 0
+ 13047p 0 13077p {vdd} 14647p {vdd} 14677p 0 15447p 0 15477p {vdd} 16247p {vdd} 16277p 0
+ 17847p 0 17877p {vdd} 18647p {vdd} 18677p 0 19447p 0 19477p {vdd} 21847p {vdd} 21877p 0
+ 22647p 0 22677p {vdd} 25047p {vdd} 25077p 0 26647p 0 26677p {vdd} 28247p {vdd} 28277p 0
+ 29847p 0 29877p {vdd} 30647p {vdd} 30677p 0 31447p 0 31477p {vdd} 32247p {vdd} 32277p 0
+ 33047p 0 33077p {vdd} 33847p {vdd} 33877p 0 34647p 0 34677p {vdd} 40247p {vdd} 40277p 0
+ 45047p 0 45077p {vdd} 45847p {vdd} 45877p 0 49847p 0 49877p {vdd} 51447p {vdd} 51477p 0
+ 54647p 0 54677p {vdd} 55447p {vdd} 55477p 0 56247p 0 56277p {vdd} 57047p {vdd} 57077p 0
+ 59447p 0 59477p {vdd} 62647p {vdd} 62677p 0 64247p 0 64277p {vdd} 65047p {vdd} 65077p 0
+ 67447p 0 67477p {vdd} 68247p {vdd} 68277p 0 69047p 0 69077p {vdd} 70647p {vdd} 70677p 0
+ 72247p 0 72277p {vdd} 74647p {vdd} 74677p 0 75447p 0 75477p {vdd} 76247p {vdd} 76277p 0
+ 77047p 0 77077p {vdd} 77847p {vdd} 77877p 0 79447p 0 79477p {vdd} 83447p {vdd} 83477p 0
+ 84247p 0 84277p {vdd} 85047p {vdd} 85077p 0 88247p 0 88277p {vdd} 90647p {vdd} 90677p 0)
Rd3 sd3 d3 200
Vd4 sd4 0 PWL( 0p {vdd} 1853p {vdd} 1883p 0 2653p 0 2683p {vdd} 3453p {vdd} 3483p 0
+ 5053p 0 5083p {vdd} 5853p {vdd} 5883p 0 6653p 0 6683p {vdd} 9053p {vdd} 9083p 0 9853p 0 9883p {vdd}
+ 12253p {vdd} 12283p 0 13853p 0 13883p {vdd} 15453p {vdd} 15483p 0 17053p 0 17083p {vdd}
+ 17853p {vdd} 17883p 0 18653p 0 18683p {vdd} 19453p {vdd} 19483p 0 20253p 0 20283p {vdd}
+ 21053p {vdd} 21083p 0 21853p 0 21883p {vdd} 27453p {vdd} 27483p 0 32253p 0 32283p {vdd}
+ 33053p {vdd} 33083p 0 37053p 0 37083p {vdd} 38653p {vdd} 38683p 0 41853p 0 41883p {vdd}
+ 42653p {vdd} 42683p 0 43453p 0 43483p {vdd} 44253p {vdd} 44283p 0 46653p 0 46683p {vdd}
+ 49853p {vdd} 49883p 0 51453p 0 51483p {vdd} 52253p {vdd} 52283p 0 54653p 0 54683p {vdd}
+ 55453p {vdd} 55483p 0 56253p 0 56283p {vdd} 57853p {vdd} 57883p 0 59453p 0 59483p {vdd}
+ 61853p {vdd} 61883p 0 62653p 0 62683p {vdd} 63453p {vdd} 63483p 0 64253p 0 64283p {vdd}
+ 65053p {vdd} 65083p 0 66653p 0 66683p {vdd} 70653p {vdd} 70683p 0 71453p 0 71483p {vdd}
+ 72253p {vdd} 72283p 0 75453p 0 75483p {vdd} 77853p {vdd} 77883p 0 80253p 0 80283p {vdd}
+ 81053p {vdd} 81083p 0 82653p 0 82683p {vdd} 83453p {vdd} 83483p 0 85053p 0 85083p {vdd}
+ 86653p {vdd} 86683p 0 87453p 0 87483p {vdd} 89053p {vdd} 89083p 0 89853p 0 89883p {vdd}
+ 90653p {vdd} 90683p 0 91453p 0 91483p {vdd})
Rd4 sd4 d4 200
Vd5 sd5 0 PWL( 0p {vdd} 2659p {vdd} 2689p 0 4259p 0 4289p {vdd} 5059p {vdd} 5089p 0
+ 5859p 0 5889p {vdd} 6659p {vdd} 6689p 0 7459p 0 7489p {vdd} 8259p {vdd} 8289p 0 9059p 0 9089p {vdd}
+ 14659p {vdd} 14689p 0 19459p 0 19489p {vdd} 20259p {vdd} 20289p 0 24259p 0 24289p {vdd}
+ 25859p {vdd} 25889p 0 29059p 0 29089p {vdd} 29859p {vdd} 29889p 0 30659p 0 30689p {vdd}
+ 31459p {vdd} 31489p 0 33859p 0 33889p {vdd} 37059p {vdd} 37089p 0 38659p 0 38689p {vdd}
+ 39459p {vdd} 39489p 0 41859p 0 41889p {vdd} 42659p {vdd} 42689p 0 43459p 0 43489p {vdd}
+ 45059p {vdd} 45089p 0 46659p 0 46689p {vdd} 49059p {vdd} 49089p 0 49859p 0 49889p {vdd}
+ 50659p {vdd} 50689p 0 51459p 0 51489p {vdd} 52259p {vdd} 52289p 0 53859p 0 53889p {vdd}
+ 57859p {vdd} 57889p 0 58659p 0 58689p {vdd} 59459p {vdd} 59489p 0 62659p 0 62689p {vdd}
+ 65059p {vdd} 65089p 0 67459p 0 67489p {vdd} 68259p {vdd} 68289p 0 69859p 0 69889p {vdd}
+ 70659p {vdd} 70689p 0 72259p 0 72289p {vdd} 73859p {vdd} 73889p 0 74659p 0 74689p {vdd}
+ 76259p {vdd} 76289p 0 77059p 0 77089p {vdd} 77859p {vdd} 77889p 0 78659p 0 78689p {vdd}
+ 80259p {vdd} 80289p 0 81059p 0 81089p {vdd} 84259p {vdd} 84289p 0 85059p 0 85089p {vdd}
+ 86659p {vdd} 86689p 0 89059p 0 89089p {vdd} 90659p {vdd} 90689p 0 91459p 0 91489p {vdd})
Rd5 sd5 d5 200
Vd6 sd6 0 PWL( 0p {vdd} 1864p {vdd} 1894p 0 6664p 0 6694p {vdd} 7464p {vdd} 7494p 0
+ 11464p 0 11494p {vdd} 13064p {vdd} 13094p 0 16264p 0 16294p {vdd} 17064p {vdd} 17094p 0
+ 17864p 0 17894p {vdd} 18664p {vdd} 18694p 0 21064p 0 21094p {vdd} 24264p {vdd} 24294p 0
+ 25864p 0 25894p {vdd} 26664p {vdd} 26694p 0 29064p 0 29094p {vdd} 29864p {vdd} 29894p 0
+ 30664p 0 30694p {vdd} 32264p {vdd} 32294p 0 33864p 0 33894p {vdd} 36264p {vdd} 36294p 0
+ 37064p 0 37094p {vdd} 37864p {vdd} 37894p 0 38664p 0 38694p {vdd} 39464p {vdd} 39494p 0
+ 41064p 0 41094p {vdd} 45064p {vdd} 45094p 0 45864p 0 45894p {vdd} 46664p {vdd} 46694p 0
+ 49864p 0 49894p {vdd} 52264p {vdd} 52294p 0 54664p 0 54694p {vdd} 55464p {vdd} 55494p 0
+ 57064p 0 57094p {vdd} 57864p {vdd} 57894p 0 59464p 0 59494p {vdd} 61064p {vdd} 61094p 0
+ 61864p 0 61894p {vdd} 63464p {vdd} 63494p 0 64264p 0 64294p {vdd} 65064p {vdd} 65094p 0
+ 65864p 0 65894p {vdd} 67464p {vdd} 67494p 0 68264p 0 68294p {vdd} 71464p {vdd} 71494p 0
+ 72264p 0 72294p {vdd} 73864p {vdd} 73894p 0 76264p 0 76294p {vdd} 77864p {vdd} 77894p 0
+ 78664p 0 78694p {vdd} 79464p {vdd} 79494p 0 81064p 0 81094p {vdd} 81864p {vdd} 81894p 0
+ 82664p 0 82694p {vdd} 85064p {vdd} 85094p 0 85864p 0 85894p {vdd} 88264p {vdd} 88294p 0
+ 89864p 0 89894p {vdd} 91464p {vdd} 91494p 0)
Rd6 sd6 d6 200
Vd7 sd7 0 PWL( 0p 0 3470p 0 3500p {vdd} 4270p {vdd} 4300p 0 5070p 0 5100p {vdd} 5870p {vdd} 5900p 0
+ 8270p 0 8300p {vdd} 11470p {vdd} 11500p 0 13070p 0 13100p {vdd} 13870p {vdd} 13900p 0
+ 16270p 0 16300p {vdd} 17070p {vdd} 17100p 0 17870p 0 17900p {vdd} 19470p {vdd} 19500p 0
+ 21070p 0 21100p {vdd} 23470p {vdd} 23500p 0 24270p 0 24300p {vdd} 25070p {vdd} 25100p 0
+ 25870p 0 25900p {vdd} 26670p {vdd} 26700p 0 28270p 0 28300p {vdd} 32270p {vdd} 32300p 0
+ 33070p 0 33100p {vdd} 33870p {vdd} 33900p 0 37070p 0 37100p {vdd} 39470p {vdd} 39500p 0
+ 41870p 0 41900p {vdd} 42670p {vdd} 42700p 0 44270p 0 44300p {vdd} 45070p {vdd} 45100p 0
+ 46670p 0 46700p {vdd} 48270p {vdd} 48300p 0 49070p 0 49100p {vdd} 50670p {vdd} 50700p 0
+ 51470p 0 51500p {vdd} 52270p {vdd} 52300p 0 53070p 0 53100p {vdd} 54670p {vdd} 54700p 0
+ 55470p 0 55500p {vdd} 58670p {vdd} 58700p 0 59470p 0 59500p {vdd} 61070p {vdd} 61100p 0
+ 63470p 0 63500p {vdd} 65070p {vdd} 65100p 0 65870p 0 65900p {vdd} 66670p {vdd} 66700p 0
+ 68270p 0 68300p {vdd} 69070p {vdd} 69100p 0 69870p 0 69900p {vdd} 72270p {vdd} 72300p 0
+ 73070p 0 73100p {vdd} 75470p {vdd} 75500p 0 77070p 0 77100p {vdd} 78670p {vdd} 78700p 0
+ 80270p 0 80300p {vdd} 81070p {vdd} 81100p 0 81870p 0 81900p {vdd} 82670p {vdd} 82700p 0
+ 83470p 0 83500p {vdd} 84270p {vdd} 84300p 0 85070p 0 85100p {vdd} 90670p {vdd} 90700p 0)
Rd7 sd7 d7 200
XD0 d0 ck ckl q00 q01 q02 q03 vdd 0 deser4
XD1 d1 ck ckl q10 q11 q12 q13 vdd 0 deser4
XD2 d2 ck ckl q20 q21 q22 q23 vdd 0 deser4
XD3 d3 ck ckl q30 q31 q32 q33 vdd 0 deser4
XD4 d4 ck ckl q40 q41 q42 q43 vdd 0 deser4
XD5 d5 ck ckl q50 q51 q52 q53 vdd 0 deser4
XD6 d6 ck ckl q60 q61 q62 q63 vdd 0 deser4
XD7 d7 ck ckl q70 q71 q72 q73 vdd 0 deser4
XW ck ckl ck312 vdd 0 wordclk
XL00 nl00 q00 vdd 0 sg13g2_inv_1
XL01 nl01 q01 vdd 0 sg13g2_inv_1
XL02 nl02 q02 vdd 0 sg13g2_inv_1
XL03 nl03 q03 vdd 0 sg13g2_inv_1
XL10 nl10 q10 vdd 0 sg13g2_inv_1
XL11 nl11 q11 vdd 0 sg13g2_inv_1
XL12 nl12 q12 vdd 0 sg13g2_inv_1
XL13 nl13 q13 vdd 0 sg13g2_inv_1
XL20 nl20 q20 vdd 0 sg13g2_inv_1
XL21 nl21 q21 vdd 0 sg13g2_inv_1
XL22 nl22 q22 vdd 0 sg13g2_inv_1
XL23 nl23 q23 vdd 0 sg13g2_inv_1
XL30 nl30 q30 vdd 0 sg13g2_inv_1
XL31 nl31 q31 vdd 0 sg13g2_inv_1
XL32 nl32 q32 vdd 0 sg13g2_inv_1
XL33 nl33 q33 vdd 0 sg13g2_inv_1
XL40 nl40 q40 vdd 0 sg13g2_inv_1
XL41 nl41 q41 vdd 0 sg13g2_inv_1
XL42 nl42 q42 vdd 0 sg13g2_inv_1
XL43 nl43 q43 vdd 0 sg13g2_inv_1
XL50 nl50 q50 vdd 0 sg13g2_inv_1
XL51 nl51 q51 vdd 0 sg13g2_inv_1
XL52 nl52 q52 vdd 0 sg13g2_inv_1
XL53 nl53 q53 vdd 0 sg13g2_inv_1
XL60 nl60 q60 vdd 0 sg13g2_inv_1
XL61 nl61 q61 vdd 0 sg13g2_inv_1
XL62 nl62 q62 vdd 0 sg13g2_inv_1
XL63 nl63 q63 vdd 0 sg13g2_inv_1
XL70 nl70 q70 vdd 0 sg13g2_inv_1
XL71 nl71 q71 vdd 0 sg13g2_inv_1
XL72 nl72 q72 vdd 0 sg13g2_inv_1
XL73 nl73 q73 vdd 0 sg13g2_inv_1
XLC nlc ck312 vdd 0 sg13g2_buf_4
.tran 20p 51.5n
.control
set num_threads=1
run
meas tran ivdd AVG i(Vvdd) FROM=8n TO=51n
let deserlean_ivdd_ma = -ivdd*1e3
echo "deserlean_ivdd_ma = $&deserlean_ivdd_ma"
linearize v(ck) v(ckl) v(ck312) v(vdd) v(xd0.ckn) v(q00) v(q10) v(q20) v(q30) v(q40) v(q50) v(q60) v(q70) v(q01) v(q11) v(q21) v(q31) v(q41) v(q51) v(q61) v(q71) v(q02) v(q12) v(q22) v(q32) v(q42) v(q52) v(q62) v(q72) v(q03) v(q13) v(q23) v(q33) v(q43) v(q53) v(q63) v(q73)
let vhl = mean(v(vdd))/2
compose ser values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0
let b0 = v(q00)
let b1 = v(q10)
let b2 = v(q20)
let b3 = v(q30)
let b4 = v(q40)
let b5 = v(q50)
let b6 = v(q60)
let b7 = v(q70)
let b8 = v(q01)
let b9 = v(q11)
let b10 = v(q21)
let b11 = v(q31)
let b12 = v(q41)
let b13 = v(q51)
let b14 = v(q61)
let b15 = v(q71)
let b16 = v(q02)
let b17 = v(q12)
let b18 = v(q22)
let b19 = v(q32)
let b20 = v(q42)
let b21 = v(q52)
let b22 = v(q62)
let b23 = v(q72)
let b24 = v(q03)
let b25 = v(q13)
let b26 = v(q23)
let b27 = v(q33)
let b28 = v(q43)
let b29 = v(q53)
let b30 = v(q63)
let b31 = v(q73)
let tstep = 20p
let nw = 0
let errs = 0
let m0 = -1
let k = 1
while k <= 15
  set kk = "$&k"
  meas tran tk WHEN v(ck312)=vhl RISE=$kk
  if (tk gt 8n) and (tk lt 50.2n)
    if m0 lt 0
      let idx = floor(tk/tstep + 0.5)
      let mm = 0
      while mm le 40
        let base = 8*mm
        let e = 0
        let e = e + ((b0[idx] gt vhl) ne ser[base+0])
        let e = e + ((b1[idx] gt vhl) ne ser[base+1])
        let e = e + ((b2[idx] gt vhl) ne ser[base+2])
        let e = e + ((b3[idx] gt vhl) ne ser[base+3])
        let e = e + ((b4[idx] gt vhl) ne ser[base+4])
        let e = e + ((b5[idx] gt vhl) ne ser[base+5])
        let e = e + ((b6[idx] gt vhl) ne ser[base+6])
        let e = e + ((b7[idx] gt vhl) ne ser[base+7])
        let e = e + ((b8[idx] gt vhl) ne ser[base+8])
        let e = e + ((b9[idx] gt vhl) ne ser[base+9])
        let e = e + ((b10[idx] gt vhl) ne ser[base+10])
        let e = e + ((b11[idx] gt vhl) ne ser[base+11])
        let e = e + ((b12[idx] gt vhl) ne ser[base+12])
        let e = e + ((b13[idx] gt vhl) ne ser[base+13])
        let e = e + ((b14[idx] gt vhl) ne ser[base+14])
        let e = e + ((b15[idx] gt vhl) ne ser[base+15])
        let e = e + ((b16[idx] gt vhl) ne ser[base+16])
        let e = e + ((b17[idx] gt vhl) ne ser[base+17])
        let e = e + ((b18[idx] gt vhl) ne ser[base+18])
        let e = e + ((b19[idx] gt vhl) ne ser[base+19])
        let e = e + ((b20[idx] gt vhl) ne ser[base+20])
        let e = e + ((b21[idx] gt vhl) ne ser[base+21])
        let e = e + ((b22[idx] gt vhl) ne ser[base+22])
        let e = e + ((b23[idx] gt vhl) ne ser[base+23])
        let e = e + ((b24[idx] gt vhl) ne ser[base+24])
        let e = e + ((b25[idx] gt vhl) ne ser[base+25])
        let e = e + ((b26[idx] gt vhl) ne ser[base+26])
        let e = e + ((b27[idx] gt vhl) ne ser[base+27])
        let e = e + ((b28[idx] gt vhl) ne ser[base+28])
        let e = e + ((b29[idx] gt vhl) ne ser[base+29])
        let e = e + ((b30[idx] gt vhl) ne ser[base+30])
        let e = e + ((b31[idx] gt vhl) ne ser[base+31])
        if (e eq 0) and (m0 lt 0)
          let m0 = mm
        end
        let mm = mm + 1
      end
      let m0first = m0
      if m0 lt 0
        let errs = errs + 32
        let m0 = 0
      end
      let w0 = 0
    end
    let base = 8*m0 + 32*nw
    let toff = -1.2n
    while toff le 1.21n
      let idx = floor((tk + toff)/tstep + 0.5)
      let errs = errs + ((b0[idx] gt vhl) ne ser[base+0])
      let errs = errs + ((b1[idx] gt vhl) ne ser[base+1])
      let errs = errs + ((b2[idx] gt vhl) ne ser[base+2])
      let errs = errs + ((b3[idx] gt vhl) ne ser[base+3])
      let errs = errs + ((b4[idx] gt vhl) ne ser[base+4])
      let errs = errs + ((b5[idx] gt vhl) ne ser[base+5])
      let errs = errs + ((b6[idx] gt vhl) ne ser[base+6])
      let errs = errs + ((b7[idx] gt vhl) ne ser[base+7])
      let errs = errs + ((b8[idx] gt vhl) ne ser[base+8])
      let errs = errs + ((b9[idx] gt vhl) ne ser[base+9])
      let errs = errs + ((b10[idx] gt vhl) ne ser[base+10])
      let errs = errs + ((b11[idx] gt vhl) ne ser[base+11])
      let errs = errs + ((b12[idx] gt vhl) ne ser[base+12])
      let errs = errs + ((b13[idx] gt vhl) ne ser[base+13])
      let errs = errs + ((b14[idx] gt vhl) ne ser[base+14])
      let errs = errs + ((b15[idx] gt vhl) ne ser[base+15])
      let errs = errs + ((b16[idx] gt vhl) ne ser[base+16])
      let errs = errs + ((b17[idx] gt vhl) ne ser[base+17])
      let errs = errs + ((b18[idx] gt vhl) ne ser[base+18])
      let errs = errs + ((b19[idx] gt vhl) ne ser[base+19])
      let errs = errs + ((b20[idx] gt vhl) ne ser[base+20])
      let errs = errs + ((b21[idx] gt vhl) ne ser[base+21])
      let errs = errs + ((b22[idx] gt vhl) ne ser[base+22])
      let errs = errs + ((b23[idx] gt vhl) ne ser[base+23])
      let errs = errs + ((b24[idx] gt vhl) ne ser[base+24])
      let errs = errs + ((b25[idx] gt vhl) ne ser[base+25])
      let errs = errs + ((b26[idx] gt vhl) ne ser[base+26])
      let errs = errs + ((b27[idx] gt vhl) ne ser[base+27])
      let errs = errs + ((b28[idx] gt vhl) ne ser[base+28])
      let errs = errs + ((b29[idx] gt vhl) ne ser[base+29])
      let errs = errs + ((b30[idx] gt vhl) ne ser[base+30])
      let errs = errs + ((b31[idx] gt vhl) ne ser[base+31])
      let toff = toff + 1.2n
    end
    let nw = nw + 1
  end
  let k = k + 1
end
let deserlean_words_checked = nw
let deserlean_bits_checked = nw*32*3
let deserlean_bit_errors = errs
let deserlean_word_lag_bits = m0first
echo "deserlean_words_checked = $&deserlean_words_checked"
echo "deserlean_bits_checked = $&deserlean_bits_checked"
echo "deserlean_bit_errors = $&deserlean_bit_errors"
echo "deserlean_word_lag_bits = $&deserlean_word_lag_bits"
let tp = 800p
let t0 = 1025p
meas tran tlr WHEN v(ckl)=vhl RISE=8
meas tran tlf WHEN v(ckl)=vhl FALL=8
meas tran t3r WHEN v(ck312)=vhl RISE=8
let v20 = 0.4*vhl
let v80 = 1.6*vhl
meas tran tl20 WHEN v(ckl)=v20 RISE=8
meas tran tl80 WHEN v(ckl)=v80 RISE=8
* wordclk counts on the falling edge of ck (50 % at t0 + 400 ps + n T, FALL = n + 1), as the
* shift registers sample: each ckl and ck312 edge is measured from the falling ck edge before it,
* the shift clock (deser4's local ckn rising) before and after ckl's rise.
let tf0 = t0 + 400p
let nlr = floor((tlr - tf0)/tp)
let nn1 = nlr + 1
set nn1s = "$&nn1"
let nn2 = nlr + 2
set nn2s = "$&nn2"
meas tran tckr WHEN v(ck)=vhl FALL=$nn1s
let nlf = floor((tlf - tf0)/tp) + 1
set nfs = "$&nlf"
meas tran tckf WHEN v(ck)=vhl FALL=$nfs
let n3 = floor((t3r - tf0)/tp) + 1
set n3s = "$&n3"
meas tran tck3 WHEN v(ck)=vhl FALL=$n3s
meas tran tcknb WHEN v(xd0.ckn)=vhl RISE=$nn1s
meas tran tckna WHEN v(xd0.ckn)=vhl RISE=$nn2s
let wordclk_ckl_rise_after_ck_ps = (tlr - tckr)*1e12
let wordclk_ckl_fall_after_ck_ps = (tlf - tckf)*1e12
let wordclk_ck312_rise_after_ck_ps = (t3r - tck3)*1e12
let dtx = t3r - tlr
let dtx = (dtx lt 0) ? dtx + 3.2n : dtx
let wordclk_ck312_rise_after_ckl_rise_ps = dtx*1e12
let wordclk_ckl_rise_20_80_ps = (tl80 - tl20)*1e12
let deser4_ckl_after_shift_clock_ps = (tlr - tcknb)*1e12
let deser4_shift_clock_after_ckl_ps = (tckna - tlr)*1e12
echo "wordclk_ckl_rise_after_ck_ps = $&wordclk_ckl_rise_after_ck_ps"
echo "wordclk_ckl_fall_after_ck_ps = $&wordclk_ckl_fall_after_ck_ps"
echo "wordclk_ck312_rise_after_ck_ps = $&wordclk_ck312_rise_after_ck_ps"
echo "wordclk_ck312_rise_after_ckl_rise_ps = $&wordclk_ck312_rise_after_ckl_rise_ps"
echo "wordclk_ckl_rise_20_80_ps = $&wordclk_ckl_rise_20_80_ps"
echo "deser4_ckl_after_shift_clock_ps = $&deser4_ckl_after_shift_clock_ps"
echo "deser4_shift_clock_after_ckl_ps = $&deser4_shift_clock_after_ckl_ps"
meas tran tla WHEN v(ckl)=vhl RISE=4
meas tran tlb WHEN v(ckl)=vhl RISE=14
let wordclk_ckl_period_ps = (tlb - tla)/10*1e12
echo "wordclk_ckl_period_ps = $&wordclk_ckl_period_ps"
.endc
.end
