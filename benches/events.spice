* events.spice, written by benches/events.py; do not edit
Vevents  events 0 pwl(0 0 1u 0
+ 4132329p 0 4282317p 1 7732041p 0 7882029p 1 11331753p 0 11481741p 1
+ 14931465p 0 15081453p 1 18531177p 0 18681165p 1 22130889p 0 22280877p 1
+ 25730601p 0 25880589p 1 29330313p 0 29480301p 1 32930025p 0 33080013p 1
+ 36529737p 0 36679725p 1 40129449p 0 40279437p 1 43729161p 0 43879149p 1
+ 44704083p 0 46053975p 1 47328873p 0 47478861p 1 50928585p 0 51078573p 1
+ 54528297p 0 54678285p 1 58128009p 0 58277997p 1 61727721p 0 61877709p 1
+ 65327433p 0 65477421p 1 68927145p 0 69077133p 1 72526857p 0 72676845p 1
+ 76126569p 0 76276557p 1 79726281p 0 79876269p 1 83325993p 0 83475981p 1
+ 86925705p 0 87075693p 1 90525417p 0 90675405p 1 94125129p 0 94275117p 1
+ 97724841p 0 97874829p 1 98699763p 0 100049655p 1 101324553p 0 101474541p 1
+ 104924265p 0 105074253p 1 105149247p 0 108523977p 1 108673965p 0 112123689p 1
+ 112273677p 0 115723401p 1 115873389p 0 119323113p 1 119473101p 0 122922825p 1
+ 123072813p 0 126522537p 1 126672525p 0 130122249p 1 130272237p 0 133721961p 1
+ 133871949p 0 137321673p 1 137471661p 0 140921385p 1 141071373p 0 144521097p 1
+ 144671085p 0 148120809p 1 148270797p 0 151720521p 1 151870509p 0 152695443p 1
+ 154045335p 0 155320233p 1 155470221p 0 158919945p 1 159069933p 0 162519657p 1
+ 162669645p 0 166119369p 1 166269357p 0 169719081p 1 169869069p 0 173318793p 1
+ 173468781p 0 176918505p 1 177068493p 0 180518217p 1 180668205p 0 184117929p 1
+ 184267917p 0 187717641p 1 187867629p 0 191317353p 1 191467341p 0 194917065p 1
+ 195067053p 0 198516777p 1 198666765p 0 202116489p 1 202266477p 0 205716201p 1
+ 205866189p 0 206691123p 1 208041015p 0 209315913p 1 209465901p 0 212915625p 1
+ 213065613p 0 213140607p 1 216515337p 0 216665325p 1 220115049p 0 220265037p 1
+ 223714761p 0 223864749p 1 227314473p 0 227464461p 1 230914185p 0 231064173p 1
+ 234513897p 0 234663885p 1 238113609p 0 238263597p 1 241713321p 0 241863309p 1
+ 245313033p 0 245463021p 1 248912745p 0 249062733p 1 252512457p 0 252662445p 1
+ 256112169p 0 256262157p 1 259711881p 0 259861869p 1 260686803p 0 262036695p 1
+ 263311593p 0 263461581p 1 266911305p 0 267061293p 1 270511017p 0 270661005p 1
+ 274110729p 0 274260717p 1 277710441p 0 277860429p 1 281310153p 0 281460141p 1
+ 284909865p 0 285059853p 1 288509577p 0 288659565p 1 292109289p 0 292259277p 1
+ 295709001p 0 295858989p 1 299308713p 0 299458701p 1 302908425p 0 303058413p 1
+ 306508137p 0 306658125p 1 310107849p 0 310257837p 1 313707561p 0 313857549p 1
+ 314682483p 0 316032375p 1 317307273p 0 317457261p 1 320906985p 0 321056973p 1
+ 321131967p 0 324506697p 1 324656685p 0 328106409p 1 328256397p 0 331706121p 1
+ 331856109p 0 335305833p 1 335455821p 0 338905545p 1 339055533p 0 342505257p 1
+ 342655245p 0 346104969p 1 346254957p 0 349704681p 1 349854669p 0 353304393p 1
+ 353454381p 0 356904105p 1 357054093p 0 360503817p 1 360653805p 0 364103529p 1
+ 364253517p 0 367703241p 1 367853229p 0 368678163p 1 370028055p 0 371302953p 1
+ 371452941p 0 374902665p 1 375052653p 0 378502377p 1 378652365p 0 382102089p 1
+ 382252077p 0 385701801p 1 385851789p 0 389301513p 1 389451501p 0 392901225p 1
+ 393051213p 0 396500937p 1 396650925p 0 400100649p 1 400250637p 0 403700361p 1
+ 403850349p 0 407300073p 1 407450061p 0 410899785p 1 411049773p 0 414499497p 1
+ 414649485p 0 418099209p 1 418249197p 0 421698921p 1 421848909p 0 422673843p 1
+ 424023735p 0 425298633p 1 425448621p 0 428898345p 1 429048333p 0 429123327p 1
+ 432498057p 0 432648045p 1 436097769p 0 436247757p 1 439697481p 0 439847469p 1
+ 443297193p 0 443447181p 1 446896905p 0 447046893p 1 450496617p 0 450646605p 1
+ 454096329p 0 454246317p 1 457696041p 0 457846029p 1 461295753p 0 461445741p 1
+ 464895465p 0 465045453p 1 468495177p 0 468645165p 1 472094889p 0 472244877p 1
+ 475694601p 0 475844589p 1 476669523p 0 478019415p 1 479294313p 0 479444301p 1
+ 482894025p 0 483044013p 1 486493737p 0 486643725p 1 490093449p 0 490243437p 1
+ 493693161p 0 493843149p 1 497292873p 0 497442861p 1 500892585p 0 501042573p 1
+ 504492297p 0 504642285p 1 508092009p 0 508241997p 1 511691721p 0 511841709p 1
+ 515291433p 0 515441421p 1 518891145p 0 519041133p 1 522490857p 0 522640845p 1
+ 526090569p 0 526240557p 1 529690281p 0 529840269p 1 530665203p 0 532015095p 1
+ 533289993p 0 533439981p 1 536889705p 0 537039693p 1 537114687p 0 540489417p 1
+ 540639405p 0 544089129p 1 544239117p 0 547688841p 1 547838829p 0 551288553p 1
+ 551438541p 0 554888265p 1 555038253p 0 558487977p 1 558637965p 0 562087689p 1
+ 562237677p 0 565687401p 1 565837389p 0 569287113p 1 569437101p 0 572886825p 1
+ 573036813p 0 576486537p 1 576636525p 0 580086249p 1 580236237p 0 583685961p 1
+ 583835949p 0 584660883p 1 586010775p 0 587285673p 1 587435661p 0 590885385p 1
+ 591035373p 0 594485097p 1 594635085p 0 598084809p 1 598234797p 0 601684521p 1
+ 601834509p 0 605284233p 1 605434221p 0 608883945p 1 609033933p 0 612483657p 1
+ 612633645p 0 616083369p 1 616233357p 0 619683081p 1 619833069p 0 623282793p 1
+ 623432781p 0 626882505p 1 627032493p 0 630482217p 1 630632205p 0 634081929p 1
+ 634231917p 0 637681641p 1 637831629p 0 638656563p 1 640006455p 0 641281353p 1
+ 641431341p 0 644881065p 1 645031053p 0 645106047p 1 648480777p 0 648630765p 1
+ 652080489p 0 652230477p 1 655680201p 0 655830189p 1 659279913p 0 659429901p 1
+ 662879625p 0 663029613p 1 666479337p 0 666629325p 1 670079049p 0 670229037p 1
+ 673678761p 0 673828749p 1 677278473p 0 677428461p 1 680878185p 0 681028173p 1
+ 684477897p 0 684627885p 1 688077609p 0 688227597p 1 691677321p 0 691827309p 1
+ 692652243p 0 694002135p 1 695277033p 0 695427021p 1 698876745p 0 699026733p 1
+ 702476457p 0 702626445p 1 706076169p 0 706226157p 1 709675881p 0 709825869p 1
+ 713275593p 0 713425581p 1 716875305p 0 717025293p 1 720475017p 0 720625005p 1
+ 724074729p 0 724224717p 1 727674441p 0 727824429p 1 731274153p 0 731424141p 1
+ 734873865p 0 735023853p 1 738473577p 0 738623565p 1 742073289p 0 742223277p 1
+ 745673001p 0 745822989p 1 746647923p 0 747997815p 1 749272713p 0 749422701p 1
+ 752872425p 0 753022413p 1 753097407p 0 756472137p 1 756622125p 0 760071849p 1
+ 760221837p 0 763671561p 1 763821549p 0 767271273p 1 767421261p 0 770870985p 1
+ 771020973p 0 774470697p 1 774620685p 0 778070409p 1 778220397p 0 781670121p 1
+ 781820109p 0 785269833p 1 785419821p 0 788869545p 1 789019533p 0 792469257p 1
+ 792619245p 0 796068969p 1 796218957p 0 799668681p 1 799818669p 0 800643603p 1
+ 801993495p 0 803268393p 1 803418381p 0 806868105p 1 807018093p 0 810467817p 1
+ 810617805p 0 814067529p 1 814217517p 0 817667241p 1 817817229p 0 821266953p 1
+ 821416941p 0 824866665p 1 825016653p 0 828466377p 1 828616365p 0 832066089p 1
+ 832216077p 0 835665801p 1 835815789p 0 839265513p 1 839415501p 0 842865225p 1
+ 843015213p 0 846464937p 1 846614925p 0 850064649p 1 850214637p 0 853664361p 1
+ 853814349p 0 854639283p 1 855989175p 0 857264073p 1 857414061p 0 860863785p 1
+ 861013773p 0 861088767p 1 864463497p 0 864613485p 1 868063209p 0 868213197p 1
+ 871662921p 0 871812909p 1 875262633p 0 875412621p 1 878862345p 0 879012333p 1
+ 882462057p 0 882612045p 1 886061769p 0 886211757p 1 889661481p 0 889811469p 1
+ 893261193p 0 893411181p 1 896860905p 0 897010893p 1 900460617p 0 900610605p 1
+ 904060329p 0 904210317p 1 907660041p 0 907810029p 1 908634963p 0 909984855p 1
+ 911259753p 0 911409741p 1 914859465p 0 915009453p 1 918459177p 0 918609165p 1
+ 922058889p 0 922208877p 1 925658601p 0 925808589p 1 929258313p 0 929408301p 1
+ 932858025p 0 933008013p 1 936457737p 0 936607725p 1 940057449p 0 940207437p 1
+ 943657161p 0 943807149p 1 947256873p 0 947406861p 1 950856585p 0 951006573p 1
+ 954456297p 0 954606285p 1 958056009p 0 958205997p 1 961655721p 0 961805709p 1
+ 962630643p 0 963980535p 1 965255433p 0 965405421p 1 968855145p 0 969005133p 1
+ 969080127p 0 972454857p 1 972604845p 0 976054569p 1 976204557p 0 979654281p 1
+ 979804269p 0 983253993p 1 983403981p 0 986853705p 1 987003693p 0 990453417p 1
+ 990603405p 0 994053129p 1 994203117p 0 997652841p 1 997802829p 0 1001252553p 1
+ 1001402541p 0 1004852265p 1 1005002253p 0 1008451977p 1 1008601965p 0 1012051689p 1
+ 1012201677p 0 1015651401p 1 1015801389p 0 1016626323p 1 1017976215p 0 1019251113p 1
+ 1019401101p 0 1022850825p 1 1023000813p 0 1026450537p 1 1026600525p 0 1030050249p 1
+ 1030200237p 0 1033649961p 1 1033799949p 0 1037249673p 1 1037399661p 0 1040849385p 1
+ 1040999373p 0 1044449097p 1 1044599085p 0 1048048809p 1 1048198797p 0 1051648521p 1
+ 1051798509p 0 1055248233p 1 1055398221p 0 1058847945p 1 1058997933p 0 1062447657p 1
+ 1062597645p 0 1066047369p 1 1066197357p 0 1069647081p 1 1069797069p 0 1070622003p 1
+ 1071971895p 0 1073246793p 1 1073396781p 0 1076846505p 1 1076996493p 0 1077071487p 1
+ 1080446217p 0 1080596205p 1 1084045929p 0 1084195917p 1 1087645641p 0 1087795629p 1
+ 1091245353p 0 1091395341p 1 1094845065p 0 1094995053p 1 1098444777p 0 1098594765p 1
+ 1102044489p 0 1102194477p 1 1105644201p 0 1105794189p 1 1109243913p 0 1109393901p 1
+ 1112843625p 0 1112993613p 1 1116443337p 0 1116593325p 1 1120043049p 0 1120193037p 1
+ 1123642761p 0 1123792749p 1 1124617683p 0 1125967575p 1 1127242473p 0 1127392461p 1
+ 1130842185p 0 1130992173p 1 1134441897p 0 1134591885p 1 1138041609p 0 1138191597p 1
+ 1141641321p 0 1141791309p 1 1145241033p 0 1145391021p 1 1148840745p 0 1148990733p 1
+ 1152440457p 0 1152590445p 1 1156040169p 0 1156190157p 1 1159639881p 0 1159789869p 1
+ 1163239593p 0 1163389581p 1 1166839305p 0 1166989293p 1 1170439017p 0 1170589005p 1
+ 1174038729p 0 1174188717p 1 1177638441p 0 1177788429p 1 1178613363p 0 1179963255p 1
+ 1181238153p 0 1181388141p 1 1184837865p 0 1184987853p 1 1185062847p 0 1188437577p 1
+ 1188587565p 0 1192037289p 1 1192187277p 0 1195637001p 1 1195786989p 0 1199236713p 1
+ 1199386701p 0 1202836425p 1 1202986413p 0 1206436137p 1 1206586125p 0 1210035849p 1
+ 1210185837p 0 1213635561p 1 1213785549p 0 1217235273p 1 1217385261p 0 1220834985p 1
+ 1220984973p 0 1224434697p 1 1224584685p 0 1228034409p 1 1228184397p 0 1231634121p 1
+ 1231784109p 0 1232609043p 1 1233958935p 0 1235233833p 1 1235383821p 0 1238833545p 1
+ 1238983533p 0 1242433257p 1 1242583245p 0 1246032969p 1 1246182957p 0 1249632681p 1
+ 1249782669p 0 1253232393p 1 1253382381p 0 1256832105p 1 1256982093p 0 1260431817p 1
+ 1260581805p 0 1264031529p 1 1264181517p 0 1267631241p 1 1267781229p 0 1271230953p 1
+ 1271380941p 0 1274830665p 1 1274980653p 0 1278430377p 1 1278580365p 0 1282030089p 1
+ 1282180077p 0 1285629801p 1 1285779789p 0 1286604723p 1 1287954615p 0 1289229513p 1
+ 1289379501p 0 1292829225p 1 1292979213p 0 1293054207p 1 1296428937p 0 1296578925p 1
+ 1300028649p 0 1300178637p 1 1303628361p 0 1303778349p 1 1307228073p 0 1307378061p 1
+ 1310827785p 0 1310977773p 1 1314427497p 0 1314577485p 1 1318027209p 0 1318177197p 1
+ 1321626921p 0 1321776909p 1 1325226633p 0 1325376621p 1 1328826345p 0 1328976333p 1
+ 1332426057p 0 1332576045p 1 1336025769p 0 1336175757p 1 1339625481p 0 1339775469p 1
+ 1340600403p 0 1341950295p 1 1343225193p 0 1343375181p 1 1346824905p 0 1346974893p 1
+ 1350424617p 0 1350574605p 1 1354024329p 0 1354174317p 1 1357624041p 0 1357774029p 1
+ 1361223753p 0 1361373741p 1 1364823465p 0 1364973453p 1 1368423177p 0 1368573165p 1
+ 1372022889p 0 1372172877p 1 1375622601p 0 1375772589p 1 1379222313p 0 1379372301p 1
+ 1382822025p 0 1382972013p 1 1386421737p 0 1386571725p 1 1390021449p 0 1390171437p 1
+ 1393621161p 0 1393771149p 1 1394596083p 0 1395945975p 1 1397220873p 0 1397370861p 1
+ 1400820585p 0 1400970573p 1 1401045567p 0 1404420297p 1 1404570285p 0 1408020009p 1
+ 1408169997p 0 1411619721p 1 1411769709p 0 1415219433p 1 1415369421p 0 1418819145p 1
+ 1418969133p 0 1422418857p 1 1422568845p 0 1426018569p 1 1426168557p 0 1429618281p 1
+ 1429768269p 0 1433217993p 1 1433367981p 0 1436817705p 1 1436967693p 0 1440417417p 1
+ 1440567405p 0 1444017129p 1 1444167117p 0 1447616841p 1 1447766829p 0 1448591763p 1
+ 1449941655p 0 1451216553p 1 1451366541p 0 1454816265p 1 1454966253p 0 1458415977p 1
+ 1458565965p 0 1462015689p 1 1462165677p 0 1465615401p 1 1465765389p 0 1469215113p 1
+ 1469365101p 0 1472814825p 1 1472964813p 0 1476414537p 1 1476564525p 0 1480014249p 1
+ 1480164237p 0 1483613961p 1 1483763949p 0 1487213673p 1 1487363661p 0 1490813385p 1
+ 1490963373p 0 1494413097p 1 1494563085p 0 1498012809p 1 1498162797p 0 1501612521p 1
+ 1501762509p 0 1502587443p 1 1503937335p 0 1505212233p 1 1505362221p 0 1508811945p 1
+ 1508961933p 0 1509036927p 1 1512411657p 0 1512561645p 1 1516011369p 0 1516161357p 1
+ 1519611081p 0 1519761069p 1 1523210793p 0 1523360781p 1 1526810505p 0 1526960493p 1
+ 1530410217p 0 1530560205p 1 1534009929p 0 1534159917p 1 1537609641p 0 1537759629p 1
+ 1541209353p 0 1541359341p 1 1544809065p 0 1544959053p 1 1548408777p 0 1548558765p 1
+ 1552008489p 0 1552158477p 1 1555608201p 0 1555758189p 1 1556583123p 0 1557933015p 1
+ 1559207913p 0 1559357901p 1 1562807625p 0 1562957613p 1 1566407337p 0 1566557325p 1
+ 1570007049p 0 1570157037p 1 1573606761p 0 1573756749p 1 1577206473p 0 1577356461p 1
+ 1580806185p 0 1580956173p 1 1584405897p 0 1584555885p 1 1588005609p 0 1588155597p 1
+ 1591605321p 0 1591755309p 1 1595205033p 0 1595355021p 1 1598804745p 0 1598954733p 1
+ 1602404457p 0 1602554445p 1 1606004169p 0 1606154157p 1 1609603881p 0 1609753869p 1
+ 1610578803p 0 1611928695p 1 1613203593p 0 1613353581p 1 1616803305p 0 1616953293p 1
+ 1617028287p 0 1620403017p 1 1620553005p 0 1624002729p 1 1624152717p 0 1627602441p 1
+ 1627752429p 0 1631202153p 1 1631352141p 0 1634801865p 1 1634951853p 0 1638401577p 1
+ 1638551565p 0 1642001289p 1 1642151277p 0 1645601001p 1 1645750989p 0 1649200713p 1
+ 1649350701p 0 1652800425p 1 1652950413p 0 1656400137p 1 1656550125p 0 1659999849p 1
+ 1660149837p 0 1663599561p 1 1663749549p 0 1664574483p 1 1665924375p 0 1667199273p 1
+ 1667349261p 0 1670798985p 1 1670948973p 0 1674398697p 1 1674548685p 0 1677998409p 1
+ 1678148397p 0 1681598121p 1 1681748109p 0 1685197833p 1 1685347821p 0 1688797545p 1
+ 1688947533p 0 1692397257p 1 1692547245p 0 1695996969p 1 1696146957p 0 1699596681p 1
+ 1699746669p 0 1703196393p 1 1703346381p 0 1706796105p 1 1706946093p 0 1710395817p 1
+ 1710545805p 0 1713995529p 1 1714145517p 0 1717595241p 1 1717745229p 0 1718570163p 1
+ 1719920055p 0 1721194953p 1 1721344941p 0 1724794665p 1 1724944653p 0 1725019647p 1
+ 1728394377p 0 1728544365p 1 1731994089p 0 1732144077p 1 1735593801p 0 1735743789p 1
+ 1739193513p 0 1739343501p 1 1742793225p 0 1742943213p 1 1746392937p 0 1746542925p 1
+ 1749992649p 0 1750142637p 1 1753592361p 0 1753742349p 1 1757192073p 0 1757342061p 1
+ 1760791785p 0 1760941773p 1 1764391497p 0 1764541485p 1 1767991209p 0 1768141197p 1
+ 1771590921p 0 1771740909p 1 1772565843p 0 1773915735p 1 1775190633p 0 1775340621p 1
+ 1778790345p 0 1778940333p 1 1782390057p 0 1782540045p 1 1785989769p 0 1786139757p 1
+ 1789589481p 0 1789739469p 1 1793189193p 0 1793339181p 1 1796788905p 0 1796938893p 1
+ 1800388617p 0 1800538605p 1 1803988329p 0 1804138317p 1 1807588041p 0 1807738029p 1
+ 1811187753p 0 1811337741p 1 1814787465p 0 1814937453p 1 1818387177p 0 1818537165p 1
+ 1821986889p 0 1822136877p 1 1825586601p 0 1825736589p 1 1826561523p 0 1827911415p 1
+ 1829186313p 0 1829336301p 1 1832786025p 0 1832936013p 1 1833011007p 0 1836385737p 1
+ 1836535725p 0 1839985449p 1 1840135437p 0 1843585161p 1 1843735149p 0 1847184873p 1
+ 1847334861p 0 1850784585p 1 1850934573p 0 1854384297p 1 1854534285p 0 1857984009p 1
+ 1858133997p 0 1861583721p 1 1861733709p 0 1865183433p 1 1865333421p 0 1868783145p 1
+ 1868933133p 0 1872382857p 1 1872532845p 0 1875982569p 1 1876132557p 0 1879582281p 1
+ 1879732269p 0 1880557203p 1 1881907095p 0 1883181993p 1 1883331981p 0 1886781705p 1
+ 1886931693p 0 1890381417p 1 1890531405p 0 1893981129p 1 1894131117p 0 1897580841p 1
+ 1897730829p 0 1901180553p 1 1901330541p 0 1904780265p 1 1904930253p 0 1908379977p 1
+ 1908529965p 0 1911979689p 1 1912129677p 0 1915579401p 1 1915729389p 0 1919179113p 1
+ 1919329101p 0 1922778825p 1 1922928813p 0 1926378537p 1 1926528525p 0 1929978249p 1
+ 1930128237p 0 1933577961p 1 1933727949p 0 1934552883p 1 1935902775p 0 1937177673p 1
+ 1937327661p 0 1940777385p 1 1940927373p 0 1941002367p 1 1944377097p 0 1944527085p 1
+ 1947976809p 0 1948126797p 1 1951576521p 0 1951726509p 1 1955176233p 0 1955326221p 1
+ 1958775945p 0 1958925933p 1 1962375657p 0 1962525645p 1 1965975369p 0 1966125357p 1
+ 1969575081p 0 1969725069p 1 1973174793p 0 1973324781p 1 1976774505p 0 1976924493p 1
+ 1980374217p 0 1980524205p 1 1983973929p 0 1984123917p 1 1987573641p 0 1987723629p 1
+ 1988548563p 0 1989898455p 1 1991173353p 0 1991323341p 1 1994773065p 0 1994923053p 1
+ 1998372777p 0 1998522765p 1 2001972489p 0 2002122477p 1 2005572201p 0 2005722189p 1
+ 2009171913p 0 2009321901p 1 2012771625p 0 2012921613p 1 2016371337p 0 2016521325p 1
+ 2019971049p 0 2020121037p 1 2023570761p 0 2023720749p 1 2027170473p 0 2027320461p 1
+ 2030770185p 0 2030920173p 1 2034369897p 0 2034519885p 1 2037969609p 0 2038119597p 1
+ 2041569321p 0 2041719309p 1 2042544243p 0 2043894135p 1 2045169033p 0 2045319021p 1
+ 2048768745p 0 2048918733p 1 2048993727p 0 2052368457p 1 2052518445p 0 2055968169p 1
+ 2056118157p 0 2059567881p 1 2059717869p 0 2063167593p 1 2063317581p 0 2066767305p 1
+ 2066917293p 0 2070367017p 1 2070517005p 0 2073966729p 1 2074116717p 0 2077566441p 1
+ 2077716429p 0 2081166153p 1 2081316141p 0 2084765865p 1 2084915853p 0 2088365577p 1
+ 2088515565p 0 2091965289p 1 2092115277p 0 2095565001p 1 2095714989p 0 2096539923p 1
+ 2097889815p 0 2099164713p 1 2099314701p 0 2102764425p 1 2102914413p 0 2106364137p 1
+ 2106514125p 0 2109963849p 1 2110113837p 0 2113563561p 1 2113713549p 0 2117163273p 1
+ 2117313261p 0 2120762985p 1 2120912973p 0 2124362697p 1 2124512685p 0 2127962409p 1
+ 2128112397p 0 2131562121p 1 2131712109p 0 2135161833p 1 2135311821p 0 2138761545p 1
+ 2138911533p 0 2142361257p 1 2142511245p 0 2145960969p 1 2146110957p 0 2149560681p 1
+ 2149710669p 0 2150535603p 1 2151885495p 0 2153160393p 1 2153310381p 0 2156760105p 1
+ 2156910093p 0 2156985087p 1 2160359817p 0 2160509805p 1 2163959529p 0 2164109517p 1
+ 2167559241p 0 2167709229p 1 2171158953p 0 2171308941p 1 2174758665p 0 2174908653p 1
+ 2178358377p 0 2178508365p 1 2181958089p 0 2182108077p 1 2185557801p 0 2185707789p 1
+ 2189157513p 0 2189307501p 1 2192757225p 0 2192907213p 1 2196356937p 0 2196506925p 1
+ 2199956649p 0 2200106637p 1 2203556361p 0 2203706349p 1 2204531283p 0 2205881175p 1
+ 2207156073p 0 2207306061p 1 2210755785p 0 2210905773p 1 2214355497p 0 2214505485p 1
+ 2217955209p 0 2218105197p 1 2221554921p 0 2221704909p 1 2225154633p 0 2225304621p 1
+ 2228754345p 0 2228904333p 1 2232354057p 0 2232504045p 1 2235953769p 0 2236103757p 1
+ 2239553481p 0 2239703469p 1 2243153193p 0 2243303181p 1 2246752905p 0 2246902893p 1
+ 2250352617p 0 2250502605p 1 2253952329p 0 2254102317p 1 2257552041p 0 2257702029p 1
+ 2258526963p 0 2259876855p 1 2261151753p 0 2261301741p 1 2264751465p 0 2264901453p 1
+ 2264976447p 0 2268351177p 1 2268501165p 0 2271950889p 1 2272100877p 0 2275550601p 1
+ 2275700589p 0 2279150313p 1 2279300301p 0 2282750025p 1 2282900013p 0 2286349737p 1
+ 2286499725p 0 2289949449p 1 2290099437p 0 2293549161p 1 2293699149p 0 2297148873p 1
+ 2297298861p 0 2300748585p 1 2300898573p 0 2304348297p 1 2304498285p 0 2307948009p 1
+ 2308097997p 0 2311547721p 1 2311697709p 0 2312522643p 1 2313872535p 0 2315147433p 1
+ 2315297421p 0 2318747145p 1 2318897133p 0 2322346857p 1 2322496845p 0 2325946569p 1
+ 2326096557p 0 2329546281p 1 2329696269p 0 2333145993p 1 2333295981p 0 2336745705p 1
+ 2336895693p 0 2340345417p 1 2340495405p 0 2343945129p 1 2344095117p 0 2347544841p 1
+ 2347694829p 0 2351144553p 1 2351294541p 0 2354744265p 1 2354894253p 0 2358343977p 1
+ 2358493965p 0 2361943689p 1 2362093677p 0 2365543401p 1 2365693389p 0 2366518323p 1
+ 2367868215p 0 2369143113p 1 2369293101p 0 2372742825p 1 2372892813p 0 2372967807p 1
+ 2376342537p 0 2376492525p 1 2379942249p 0 2380092237p 1 2383541961p 0 2383691949p 1
+ 2387141673p 0 2387291661p 1 2390741385p 0 2390891373p 1 2394341097p 0 2394491085p 1
+ 2397940809p 0 2398090797p 1 2401540521p 0 2401690509p 1 2405140233p 0 2405290221p 1
+ 2408739945p 0 2408889933p 1 2412339657p 0 2412489645p 1 2415939369p 0 2416089357p 1
+ 2419539081p 0 2419689069p 1 2420514003p 0 2421863895p 1 2423138793p 0 2423288781p 1
+ 2426738505p 0 2426888493p 1 2430338217p 0 2430488205p 1 2433937929p 0 2434087917p 1
+ 2437537641p 0 2437687629p 1 2441137353p 0 2441287341p 1 2444737065p 0 2444887053p 1
+ 2448336777p 0 2448486765p 1 2451936489p 0 2452086477p 1 2455536201p 0 2455686189p 1
+ 2459135913p 0 2459285901p 1 2462735625p 0 2462885613p 1 2466335337p 0 2466485325p 1
+ 2469935049p 0 2470085037p 1 2473534761p 0 2473684749p 1 2474509683p 0 2475859575p 1
+ 2477134473p 0 2477284461p 1 2480734185p 0 2480884173p 1 2480959167p 0 2484333897p 1
+ 2484483885p 0 2487933609p 1 2488083597p 0 2491533321p 1 2491683309p 0 2495133033p 1
+ 2495283021p 0 2498732745p 1 2498882733p 0 2502332457p 1 2502482445p 0 2505932169p 1
+ 2506082157p 0 2509531881p 1 2509681869p 0 2513131593p 1 2513281581p 0 2516731305p 1
+ 2516881293p 0 2520331017p 1 2520481005p 0 2523930729p 1 2524080717p 0 2527530441p 1
+ 2527680429p 0 2528505363p 1 2529855255p 0 2531130153p 1 2531280141p 0 2534729865p 1
+ 2534879853p 0 2538329577p 1 2538479565p 0 2541929289p 1 2542079277p 0 2545529001p 1
+ 2545678989p 0 2549128713p 1 2549278701p 0 2552728425p 1 2552878413p 0 2556328137p 1
+ 2556478125p 0 2559927849p 1 2560077837p 0 2563527561p 1 2563677549p 0 2567127273p 1
+ 2567277261p 0 2570726985p 1 2570876973p 0 2574326697p 1 2574476685p 0 2577926409p 1
+ 2578076397p 0 2581526121p 1 2581676109p 0 2582501043p 1 2583850935p 0 2585125833p 1
+ 2585275821p 0 2588725545p 1 2588875533p 0 2588950527p 1 2592325257p 0 2592475245p 1
+ 2595924969p 0 2596074957p 1 2599524681p 0 2599674669p 1 2603124393p 0 2603274381p 1
+ 2606724105p 0 2606874093p 1 2610323817p 0 2610473805p 1 2613923529p 0 2614073517p 1
+ 2617523241p 0 2617673229p 1 2621122953p 0 2621272941p 1 2624722665p 0 2624872653p 1
+ 2628322377p 0 2628472365p 1 2631922089p 0 2632072077p 1 2635521801p 0 2635671789p 1
+ 2636496723p 0 2637846615p 1 2639121513p 0 2639271501p 1 2642721225p 0 2642871213p 1
+ 2646320937p 0 2646470925p 1 2649920649p 0 2650070637p 1 2653520361p 0 2653670349p 1
+ 2657120073p 0 2657270061p 1 2660719785p 0 2660869773p 1 2664319497p 0 2664469485p 1
+ 2667919209p 0 2668069197p 1 2671518921p 0 2671668909p 1 2675118633p 0 2675268621p 1
+ 2678718345p 0 2678868333p 1 2682318057p 0 2682468045p 1 2685917769p 0 2686067757p 1
+ 2689517481p 0 2689667469p 1 2690492403p 0 2691842295p 1 2693117193p 0 2693267181p 1
+ 2696716905p 0 2696866893p 1 2696941887p 0 2700316617p 1 2700466605p 0 2703916329p 1
+ 2704066317p 0 2707516041p 1 2707666029p 0 2711115753p 1 2711265741p 0 2714715465p 1
+ 2714865453p 0 2718315177p 1 2718465165p 0 2721914889p 1 2722064877p 0 2725514601p 1
+ 2725664589p 0 2729114313p 1 2729264301p 0 2732714025p 1 2732864013p 0 2736313737p 1
+ 2736463725p 0 2739913449p 1 2740063437p 0 2743513161p 1 2743663149p 0 2744488083p 1
+ 2745837975p 0 2747112873p 1 2747262861p 0 2750712585p 1 2750862573p 0 2754312297p 1
+ 2754462285p 0 2757912009p 1 2758061997p 0 2761511721p 1 2761661709p 0 2765111433p 1
+ 2765261421p 0 2768711145p 1 2768861133p 0 2772310857p 1 2772460845p 0 2775910569p 1
+ 2776060557p 0 2779510281p 1 2779660269p 0 2783109993p 1 2783259981p 0 2786709705p 1
+ 2786859693p 0 2790309417p 1 2790459405p 0 2793909129p 1 2794059117p 0 2797508841p 1
+ 2797658829p 0 2798483763p 1 2799833655p 0 2801108553p 1 2801258541p 0 2804708265p 1
+ 2804858253p 0 2804933247p 1 2808307977p 0 2808457965p 1 2811907689p 0 2812057677p 1
+ 2815507401p 0 2815657389p 1 2819107113p 0 2819257101p 1 2822706825p 0 2822856813p 1
+ 2826306537p 0 2826456525p 1 2829906249p 0 2830056237p 1 2833505961p 0 2833655949p 1
+ 2837105673p 0 2837255661p 1 2840705385p 0 2840855373p 1 2844305097p 0 2844455085p 1
+ 2847904809p 0 2848054797p 1 2851504521p 0 2851654509p 1 2852479443p 0 2853829335p 1
+ 2855104233p 0 2855254221p 1 2858703945p 0 2858853933p 1 2862303657p 0 2862453645p 1
+ 2865903369p 0 2866053357p 1 2869503081p 0 2869653069p 1 2873102793p 0 2873252781p 1
+ 2876702505p 0 2876852493p 1 2880302217p 0 2880452205p 1 2883901929p 0 2884051917p 1
+ 2887501641p 0 2887651629p 1 2891101353p 0 2891251341p 1 2894701065p 0 2894851053p 1
+ 2898300777p 0 2898450765p 1 2901900489p 0 2902050477p 1 2905500201p 0 2905650189p 1
+ 2906475123p 0 2907825015p 1 2909099913p 0 2909249901p 1 2912699625p 0 2912849613p 1
+ 2912924607p 0 2916299337p 1 2916449325p 0 2919899049p 1 2920049037p 0 2923498761p 1
+ 2923648749p 0 2927098473p 1 2927248461p 0 2930698185p 1 2930848173p 0 2934297897p 1
+ 2934447885p 0 2937897609p 1 2938047597p 0 2941497321p 1 2941647309p 0 2945097033p 1
+ 2945247021p 0 2948696745p 1 2948846733p 0 2952296457p 1 2952446445p 0 2955896169p 1
+ 2956046157p 0 2959495881p 1 2959645869p 0 2960470803p 1 2961820695p 0 2963095593p 1
+ 2963245581p 0 2966695305p 1 2966845293p 0 2970295017p 1 2970445005p 0 2973894729p 1
+ 2974044717p 0 2977494441p 1 2977644429p 0 2981094153p 1 2981244141p 0 2984693865p 1
+ 2984843853p 0 2988293577p 1 2988443565p 0 2991893289p 1 2992043277p 0 2995493001p 1
+ 2995642989p 0 2999092713p 1 2999242701p 0 3002692425p 1 3002842413p 0 3006292137p 1
+ 3006442125p 0 3009891849p 1 3010041837p 0 3013491561p 1 3013641549p 0 3014466483p 1
+ 3015816375p 0 3017091273p 1 3017241261p 0 3020690985p 1 3020840973p 0 3020915967p 1
+ 3024290697p 0 3024440685p 1 3027890409p 0 3028040397p 1 3031490121p 0 3031640109p 1
+ 3035089833p 0 3035239821p 1 3038689545p 0 3038839533p 1 3042289257p 0 3042439245p 1
+ 3045888969p 0 3046038957p 1 3049488681p 0 3049638669p 1 3053088393p 0 3053238381p 1
+ 3056688105p 0 3056838093p 1 3060287817p 0 3060437805p 1 3063887529p 0 3064037517p 1
+ 3067487241p 0 3067637229p 1 3068462163p 0 3069812055p 1 3071086953p 0 3071236941p 1
+ 3074686665p 0 3074836653p 1 3078286377p 0 3078436365p 1 3081886089p 0 3082036077p 1
+ 3085485801p 0 3085635789p 1 3089085513p 0 3089235501p 1 3092685225p 0 3092835213p 1
+ 3096284937p 0 3096434925p 1 3099884649p 0 3100034637p 1 3103484361p 0 3103634349p 1
+ 3107084073p 0 3107234061p 1 3110683785p 0 3110833773p 1 3114283497p 0 3114433485p 1
+ 3117883209p 0 3118033197p 1 3121482921p 0 3121632909p 1 3122457843p 0 3123807735p 1
+ 3125082633p 0 3125232621p 1 3128682345p 0 3128832333p 1 3128907327p 0 3132282057p 1
+ 3132432045p 0 3135881769p 1 3136031757p 0 3139481481p 1 3139631469p 0 3143081193p 1
+ 3143231181p 0 3146680905p 1 3146830893p 0 3150280617p 1 3150430605p 0 3153880329p 1
+ 3154030317p 0 3157480041p 1 3157630029p 0 3161079753p 1 3161229741p 0 3164679465p 1
+ 3164829453p 0 3168279177p 1 3168429165p 0 3171878889p 1 3172028877p 0 3175478601p 1
+ 3175628589p 0 3176453523p 1 3177803415p 0 3179078313p 1 3179228301p 0 3182678025p 1
+ 3182828013p 0 3186277737p 1 3186427725p 0 3189877449p 1 3190027437p 0 3193477161p 1
+ 3193627149p 0 3197076873p 1 3197226861p 0 3200676585p 1 3200826573p 0 3204276297p 1
+ 3204426285p 0 3207876009p 1 3208025997p 0 3211475721p 1 3211625709p 0 3215075433p 1
+ 3215225421p 0 3218675145p 1 3218825133p 0 3222274857p 1 3222424845p 0 3225874569p 1
+ 3226024557p 0 3229474281p 1 3229624269p 0 3230449203p 1 3231799095p 0 3233073993p 1
+ 3233223981p 0 3236673705p 1 3236823693p 0 3236898687p 1 3240273417p 0 3240423405p 1
+ 3243873129p 0 3244023117p 1 3247472841p 0 3247622829p 1 3251072553p 0 3251222541p 1
+ 3254672265p 0 3254822253p 1 3258271977p 0 3258421965p 1 3261871689p 0 3262021677p 1
+ 3265471401p 0 3265621389p 1 3269071113p 0 3269221101p 1 3272670825p 0 3272820813p 1
+ 3276270537p 0 3276420525p 1 3279870249p 0 3280020237p 1 3283469961p 0 3283619949p 1
+ 3284444883p 0 3285794775p 1 3287069673p 0 3287219661p 1 3290669385p 0 3290819373p 1
+ 3294269097p 0 3294419085p 1 3297868809p 0 3298018797p 1 3301468521p 0 3301618509p 1
+ 3305068233p 0 3305218221p 1 3308667945p 0 3308817933p 1 3312267657p 0 3312417645p 1
+ 3315867369p 0 3316017357p 1 3319467081p 0 3319617069p 1 3323066793p 0 3323216781p 1
+ 3326666505p 0 3326816493p 1 3330266217p 0 3330416205p 1 3333865929p 0 3334015917p 1
+ 3337465641p 0 3337615629p 1 3338440563p 0 3339790455p 1 3341065353p 0 3341215341p 1
+ 3344665065p 0 3344815053p 1 3344890047p 0 3348264777p 1 3348414765p 0 3351864489p 1
+ 3352014477p 0 3355464201p 1 3355614189p 0 3359063913p 1 3359213901p 0 3362663625p 1
+ 3362813613p 0 3366263337p 1 3366413325p 0 3369863049p 1 3370013037p 0 3373462761p 1
+ 3373612749p 0 3377062473p 1 3377212461p 0 3380662185p 1 3380812173p 0 3384261897p 1
+ 3384411885p 0 3387861609p 1 3388011597p 0 3391461321p 1 3391611309p 0 3392436243p 1
+ 3393786135p 0 3395061033p 1 3395211021p 0 3398660745p 1 3398810733p 0 3402260457p 1
+ 3402410445p 0 3405860169p 1 3406010157p 0 3409459881p 1 3409609869p 0 3413059593p 1
+ 3413209581p 0 3416659305p 1 3416809293p 0 3420259017p 1 3420409005p 0 3423858729p 1
+ 3424008717p 0 3427458441p 1 3427608429p 0 3431058153p 1 3431208141p 0 3434657865p 1
+ 3434807853p 0 3438257577p 1 3438407565p 0 3441857289p 1 3442007277p 0 3445457001p 1
+ 3445606989p 0 3446431923p 1 3447781815p 0 3449056713p 1 3449206701p 0 3452656425p 1
+ 3452806413p 0 3452881407p 1 3456256137p 0 3456406125p 1 3459855849p 0 3460005837p 1
+ 3463455561p 0 3463605549p 1 3467055273p 0 3467205261p 1 3470654985p 0 3470804973p 1
+ 3474254697p 0 3474404685p 1 3477854409p 0 3478004397p 1 3481454121p 0 3481604109p 1
+ 3485053833p 0 3485203821p 1 3488653545p 0 3488803533p 1 3492253257p 0 3492403245p 1
+ 3495852969p 0 3496002957p 1 3499452681p 0 3499602669p 1 3500427603p 0 3501777495p 1
+ 3503052393p 0 3503202381p 1 3506652105p 0 3506802093p 1 3510251817p 0 3510401805p 1
+ 3513851529p 0 3514001517p 1 3517451241p 0 3517601229p 1 3521050953p 0 3521200941p 1
+ 3524650665p 0 3524800653p 1 3528250377p 0 3528400365p 1 3531850089p 0 3532000077p 1
+ 3535449801p 0 3535599789p 1 3539049513p 0 3539199501p 1 3542649225p 0 3542799213p 1
+ 3546248937p 0 3546398925p 1 3549848649p 0 3549998637p 1 3553448361p 0 3553598349p 1
+ 3554423283p 0 3555773175p 1 3557048073p 0 3557198061p 1 3560647785p 0 3560797773p 1
+ 3560872767p 0 3564247497p 1 3564397485p 0 3567847209p 1 3567997197p 0 3571446921p 1
+ 3571596909p 0 3575046633p 1 3575196621p 0 3578646345p 1 3578796333p 0 3582246057p 1
+ 3582396045p 0 3585845769p 1 3585995757p 0 3589445481p 1 3589595469p 0 3593045193p 1
+ 3593195181p 0 3596644905p 1 3596794893p 0 3600244617p 1 3600394605p 0 3603844329p 1
+ 3603994317p 0 3607444041p 1 3607594029p 0 3608418963p 1 3609768855p 0 3611043753p 1
+ 3611193741p 0 3614643465p 1 3614793453p 0 3618243177p 1 3618393165p 0 3621842889p 1
+ 3621992877p 0 3625442601p 1 3625592589p 0 3629042313p 1 3629192301p 0 3632642025p 1
+ 3632792013p 0 3636241737p 1 3636391725p 0 3639841449p 1 3639991437p 0 3643441161p 1
+ 3643591149p 0 3647040873p 1 3647190861p 0 3650640585p 1 3650790573p 0 3654240297p 1
+ 3654390285p 0 3657840009p 1 3657989997p 0 3661439721p 1 3661589709p 0 3662414643p 1
+ 3663764535p 0 3665039433p 1 3665189421p 0 3668639145p 1 3668789133p 0 3668864127p 1
+ 3672238857p 0 3672388845p 1 3675838569p 0 3675988557p 1 3679438281p 0 3679588269p 1
+ 3683037993p 0 3683187981p 1 3686637705p 0 3686787693p 1 3690237417p 0 3690387405p 1
+ 3693837129p 0 3693987117p 1 3697436841p 0 3697586829p 1 3701036553p 0 3701186541p 1
+ 3704636265p 0 3704786253p 1 3708235977p 0 3708385965p 1 3711835689p 0 3711985677p 1
+ 3715435401p 0 3715585389p 1 3716410323p 0 3717760215p 1 3719035113p 0 3719185101p 1
+ 3722634825p 0 3722784813p 1 3726234537p 0 3726384525p 1 3729834249p 0 3729984237p 1
+ 3733433961p 0 3733583949p 1 3737033673p 0 3737183661p 1 3740633385p 0 3740783373p 1
+ 3744233097p 0 3744383085p 1 3747832809p 0 3747982797p 1 3751432521p 0 3751582509p 1
+ 3755032233p 0 3755182221p 1 3758631945p 0 3758781933p 1 3762231657p 0 3762381645p 1
+ 3765831369p 0 3765981357p 1 3769431081p 0 3769581069p 1 3770406003p 0 3771755895p 1
+ 3773030793p 0 3773180781p 1 3776630505p 0 3776780493p 1 3776855487p 0 3780230217p 1
+ 3780380205p 0
+ )
Revents  events 0 1meg
