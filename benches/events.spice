* events.spice, written by benches/events.py; do not edit
Vevents  events 0 pwl(0 0 1u 0
+ 4132329p 0 4207323p 1 7657047p 0 7732041p 1 7807035p 0 11256759p 1
+ 11331753p 0 11406747p 1 14856471p 0 14931465p 1 15006459p 0 18456183p 1
+ 18531177p 0 18606171p 1 22055895p 0 22130889p 1 22205883p 0 25655607p 1
+ 25730601p 0 25805595p 1 29255319p 0 29330313p 1 29405307p 0 32855031p 1
+ 32930025p 0 33005019p 1 36454743p 0 36529737p 1 36604731p 0 40054455p 1
+ 40129449p 0 40204443p 1 43654167p 0 43729161p 1 43804155p 0 44704083p 1
+ 46053975p 0 47253879p 1 47328873p 0 47403867p 1 50853591p 0 50928585p 1
+ 51003579p 0 54453303p 1 54528297p 0 54603291p 1 58053015p 0 58128009p 1
+ 58203003p 0 61652727p 1 61727721p 0 61802715p 1 65252439p 0 65327433p 1
+ 65402427p 0 68852151p 1 68927145p 0 69002139p 1 72451863p 0 72526857p 1
+ 72601851p 0 76051575p 1 76126569p 0 76201563p 1 79651287p 0 79726281p 1
+ 79801275p 0 83250999p 1 83325993p 0 83400987p 1 86850711p 0 86925705p 1
+ 87000699p 0 90450423p 1 90525417p 0 90600411p 1 94050135p 0 94125129p 1
+ 94200123p 0 97649847p 1 97724841p 0 97799835p 1 98699763p 0 100049655p 1
+ 101249559p 0 101324553p 1 101399547p 0 104849271p 1 104924265p 0 104999259p 1
+ 105074253p 0 108448983p 1 108523977p 0 108598971p 1 112048695p 0 112123689p 1
+ 112198683p 0 115648407p 1 115723401p 0 115798395p 1 119248119p 0 119323113p 1
+ 119398107p 0 122847831p 1 122922825p 0 122997819p 1 126447543p 0 126522537p 1
+ 126597531p 0 130047255p 1 130122249p 0 130197243p 1 133646967p 0 133721961p 1
+ 133796955p 0 137246679p 1 137321673p 0 137396667p 1 140846391p 0 140921385p 1
+ 140996379p 0 144446103p 1 144521097p 0 144596091p 1 148045815p 0 148120809p 1
+ 148195803p 0 151645527p 1 151720521p 0 151795515p 1 152695443p 0 154045335p 1
+ 155245239p 0 155320233p 1 155395227p 0 158844951p 1 158919945p 0 158994939p 1
+ 162444663p 0 162519657p 1 162594651p 0 166044375p 1 166119369p 0 166194363p 1
+ 169644087p 0 169719081p 1 169794075p 0 173243799p 1 173318793p 0 173393787p 1
+ 176843511p 0 176918505p 1 176993499p 0 180443223p 1 180518217p 0 180593211p 1
+ 184042935p 0 184117929p 1 184192923p 0 187642647p 1 187717641p 0 187792635p 1
+ 191242359p 0 191317353p 1 191392347p 0 194842071p 1 194917065p 0 194992059p 1
+ 198441783p 0 198516777p 1 198591771p 0 202041495p 1 202116489p 0 202191483p 1
+ 205641207p 0 205716201p 1 205791195p 0 206691123p 1 208041015p 0 209240919p 1
+ 209315913p 0 209390907p 1 212840631p 0 212915625p 1 212990619p 0 213065613p 1
+ 216440343p 0 216515337p 1 216590331p 0 220040055p 1 220115049p 0 220190043p 1
+ 223639767p 0 223714761p 1 223789755p 0 227239479p 1 227314473p 0 227389467p 1
+ 230839191p 0 230914185p 1 230989179p 0 234438903p 1 234513897p 0 234588891p 1
+ 238038615p 0 238113609p 1 238188603p 0 241638327p 1 241713321p 0 241788315p 1
+ 245238039p 0 245313033p 1 245388027p 0 248837751p 1 248912745p 0 248987739p 1
+ 252437463p 0 252512457p 1 252587451p 0 256037175p 1 256112169p 0 256187163p 1
+ 259636887p 0 259711881p 1 259786875p 0 260686803p 1 262036695p 0 263236599p 1
+ 263311593p 0 263386587p 1 266836311p 0 266911305p 1 266986299p 0 270436023p 1
+ 270511017p 0 270586011p 1 274035735p 0 274110729p 1 274185723p 0 277635447p 1
+ 277710441p 0 277785435p 1 281235159p 0 281310153p 1 281385147p 0 284834871p 1
+ 284909865p 0 284984859p 1 288434583p 0 288509577p 1 288584571p 0 292034295p 1
+ 292109289p 0 292184283p 1 295634007p 0 295709001p 1 295783995p 0 299233719p 1
+ 299308713p 0 299383707p 1 302833431p 0 302908425p 1 302983419p 0 306433143p 1
+ 306508137p 0 306583131p 1 310032855p 0 310107849p 1 310182843p 0 313632567p 1
+ 313707561p 0 313782555p 1 314682483p 0 316032375p 1 317232279p 0 317307273p 1
+ 317382267p 0 320831991p 1 320906985p 0 320981979p 1 321056973p 0 324431703p 1
+ 324506697p 0 324581691p 1 328031415p 0 328106409p 1 328181403p 0 331631127p 1
+ 331706121p 0 331781115p 1 335230839p 0 335305833p 1 335380827p 0 338830551p 1
+ 338905545p 0 338980539p 1 342430263p 0 342505257p 1 342580251p 0 346029975p 1
+ 346104969p 0 346179963p 1 349629687p 0 349704681p 1 349779675p 0 353229399p 1
+ 353304393p 0 353379387p 1 356829111p 0 356904105p 1 356979099p 0 360428823p 1
+ 360503817p 0 360578811p 1 364028535p 0 364103529p 1 364178523p 0 367628247p 1
+ 367703241p 0 367778235p 1 368678163p 0 370028055p 1 371227959p 0 371302953p 1
+ 371377947p 0 374827671p 1 374902665p 0 374977659p 1 378427383p 0 378502377p 1
+ 378577371p 0 382027095p 1 382102089p 0 382177083p 1 385626807p 0 385701801p 1
+ 385776795p 0 389226519p 1 389301513p 0 389376507p 1 392826231p 0 392901225p 1
+ 392976219p 0 396425943p 1 396500937p 0 396575931p 1 400025655p 0 400100649p 1
+ 400175643p 0 403625367p 1 403700361p 0 403775355p 1 407225079p 0 407300073p 1
+ 407375067p 0 410824791p 1 410899785p 0 410974779p 1 414424503p 0 414499497p 1
+ 414574491p 0 418024215p 1 418099209p 0 418174203p 1 421623927p 0 421698921p 1
+ 421773915p 0 422673843p 1 424023735p 0 425223639p 1 425298633p 0 425373627p 1
+ 428823351p 0 428898345p 1 428973339p 0 429048333p 1 432423063p 0 432498057p 1
+ 432573051p 0 436022775p 1 436097769p 0 436172763p 1 439622487p 0 439697481p 1
+ 439772475p 0 443222199p 1 443297193p 0 443372187p 1 446821911p 0 446896905p 1
+ 446971899p 0 450421623p 1 450496617p 0 450571611p 1 454021335p 0 454096329p 1
+ 454171323p 0 457621047p 1 457696041p 0 457771035p 1 461220759p 0 461295753p 1
+ 461370747p 0 464820471p 1 464895465p 0 464970459p 1 468420183p 0 468495177p 1
+ 468570171p 0 472019895p 1 472094889p 0 472169883p 1 475619607p 0 475694601p 1
+ 475769595p 0 476669523p 1 478019415p 0 479219319p 1 479294313p 0 479369307p 1
+ 482819031p 0 482894025p 1 482969019p 0 486418743p 1 486493737p 0 486568731p 1
+ 490018455p 0 490093449p 1 490168443p 0 493618167p 1 493693161p 0 493768155p 1
+ 497217879p 0 497292873p 1 497367867p 0 500817591p 1 500892585p 0 500967579p 1
+ 504417303p 0 504492297p 1 504567291p 0 508017015p 1 508092009p 0 508167003p 1
+ 511616727p 0 511691721p 1 511766715p 0 515216439p 1 515291433p 0 515366427p 1
+ 518816151p 0 518891145p 1 518966139p 0 522415863p 1 522490857p 0 522565851p 1
+ 526015575p 0 526090569p 1 526165563p 0 529615287p 1 529690281p 0 529765275p 1
+ 530665203p 0 532015095p 1 533214999p 0 533289993p 1 533364987p 0 536814711p 1
+ 536889705p 0 536964699p 1 537039693p 0 540414423p 1 540489417p 0 540564411p 1
+ 544014135p 0 544089129p 1 544164123p 0 547613847p 1 547688841p 0 547763835p 1
+ 551213559p 0 551288553p 1 551363547p 0 554813271p 1 554888265p 0 554963259p 1
+ 558412983p 0 558487977p 1 558562971p 0 562012695p 1 562087689p 0 562162683p 1
+ 565612407p 0 565687401p 1 565762395p 0 569212119p 1 569287113p 0 569362107p 1
+ 572811831p 0 572886825p 1 572961819p 0 576411543p 1 576486537p 0 576561531p 1
+ 580011255p 0 580086249p 1 580161243p 0 583610967p 1 583685961p 0 583760955p 1
+ 584660883p 0 586010775p 1 587210679p 0 587285673p 1 587360667p 0 590810391p 1
+ 590885385p 0 590960379p 1 594410103p 0 594485097p 1 594560091p 0 598009815p 1
+ 598084809p 0 598159803p 1 601609527p 0 601684521p 1 601759515p 0 605209239p 1
+ 605284233p 0 605359227p 1 608808951p 0 608883945p 1 608958939p 0 612408663p 1
+ 612483657p 0 612558651p 1 616008375p 0 616083369p 1 616158363p 0 619608087p 1
+ 619683081p 0 619758075p 1 623207799p 0 623282793p 1 623357787p 0 626807511p 1
+ 626882505p 0 626957499p 1 630407223p 0 630482217p 1 630557211p 0 634006935p 1
+ 634081929p 0 634156923p 1 637606647p 0 637681641p 1 637756635p 0 638656563p 1
+ 640006455p 0 641206359p 1 641281353p 0 641356347p 1 644806071p 0 644881065p 1
+ 644956059p 0 645031053p 1 648405783p 0 648480777p 1 648555771p 0 652005495p 1
+ 652080489p 0 652155483p 1 655605207p 0 655680201p 1 655755195p 0 659204919p 1
+ 659279913p 0 659354907p 1 662804631p 0 662879625p 1 662954619p 0 666404343p 1
+ 666479337p 0 666554331p 1 670004055p 0 670079049p 1 670154043p 0 673603767p 1
+ 673678761p 0 673753755p 1 677203479p 0 677278473p 1 677353467p 0 680803191p 1
+ 680878185p 0 680953179p 1 684402903p 0 684477897p 1 684552891p 0 688002615p 1
+ 688077609p 0 688152603p 1 691602327p 0 691677321p 1 691752315p 0 692652243p 1
+ 694002135p 0 695202039p 1 695277033p 0 695352027p 1 698801751p 0 698876745p 1
+ 698951739p 0 702401463p 1 702476457p 0 702551451p 1 706001175p 0 706076169p 1
+ 706151163p 0 709600887p 1 709675881p 0 709750875p 1 713200599p 0 713275593p 1
+ 713350587p 0 716800311p 1 716875305p 0 716950299p 1 720400023p 0 720475017p 1
+ 720550011p 0 723999735p 1 724074729p 0 724149723p 1 727599447p 0 727674441p 1
+ 727749435p 0 731199159p 1 731274153p 0 731349147p 1 734798871p 0 734873865p 1
+ 734948859p 0 738398583p 1 738473577p 0 738548571p 1 741998295p 0 742073289p 1
+ 742148283p 0 745598007p 1 745673001p 0 745747995p 1 746647923p 0 747997815p 1
+ 749197719p 0 749272713p 1 749347707p 0 752797431p 1 752872425p 0 752947419p 1
+ 753022413p 0 756397143p 1 756472137p 0 756547131p 1 759996855p 0 760071849p 1
+ 760146843p 0 763596567p 1 763671561p 0 763746555p 1 767196279p 0 767271273p 1
+ 767346267p 0 770795991p 1 770870985p 0 770945979p 1 774395703p 0 774470697p 1
+ 774545691p 0 777995415p 1 778070409p 0 778145403p 1 781595127p 0 781670121p 1
+ 781745115p 0 785194839p 1 785269833p 0 785344827p 1 788794551p 0 788869545p 1
+ 788944539p 0 792394263p 1 792469257p 0 792544251p 1 795993975p 0 796068969p 1
+ 796143963p 0 799593687p 1 799668681p 0 799743675p 1 800643603p 0 801993495p 1
+ 803193399p 0 803268393p 1 803343387p 0 806793111p 1 806868105p 0 806943099p 1
+ 810392823p 0 810467817p 1 810542811p 0 813992535p 1 814067529p 0 814142523p 1
+ 817592247p 0 817667241p 1 817742235p 0 821191959p 1 821266953p 0 821341947p 1
+ 824791671p 0 824866665p 1 824941659p 0 828391383p 1 828466377p 0 828541371p 1
+ 831991095p 0 832066089p 1 832141083p 0 835590807p 1 835665801p 0 835740795p 1
+ 839190519p 0 839265513p 1 839340507p 0 842790231p 1 842865225p 0 842940219p 1
+ 846389943p 0 846464937p 1 846539931p 0 849989655p 1 850064649p 0 850139643p 1
+ 853589367p 0 853664361p 1 853739355p 0 854639283p 1 855989175p 0 857189079p 1
+ 857264073p 0 857339067p 1 860788791p 0 860863785p 1 860938779p 0 861013773p 1
+ 864388503p 0 864463497p 1 864538491p 0 867988215p 1 868063209p 0 868138203p 1
+ 871587927p 0 871662921p 1 871737915p 0 875187639p 1 875262633p 0 875337627p 1
+ 878787351p 0 878862345p 1 878937339p 0 882387063p 1 882462057p 0 882537051p 1
+ 885986775p 0 886061769p 1 886136763p 0 889586487p 1 889661481p 0 889736475p 1
+ 893186199p 0 893261193p 1 893336187p 0 896785911p 1 896860905p 0 896935899p 1
+ 900385623p 0 900460617p 1 900535611p 0 903985335p 1 904060329p 0 904135323p 1
+ 907585047p 0 907660041p 1 907735035p 0 908634963p 1 909984855p 0 911184759p 1
+ 911259753p 0 911334747p 1 914784471p 0 914859465p 1 914934459p 0 918384183p 1
+ 918459177p 0 918534171p 1 921983895p 0 922058889p 1 922133883p 0 925583607p 1
+ 925658601p 0 925733595p 1 929183319p 0 929258313p 1 929333307p 0 932783031p 1
+ 932858025p 0 932933019p 1 936382743p 0 936457737p 1 936532731p 0 939982455p 1
+ 940057449p 0 940132443p 1 943582167p 0 943657161p 1 943732155p 0 947181879p 1
+ 947256873p 0 947331867p 1 950781591p 0 950856585p 1 950931579p 0 954381303p 1
+ 954456297p 0 954531291p 1 957981015p 0 958056009p 1 958131003p 0 961580727p 1
+ 961655721p 0 961730715p 1 962630643p 0 963980535p 1 965180439p 0 965255433p 1
+ 965330427p 0 968780151p 1 968855145p 0 968930139p 1 969005133p 0 972379863p 1
+ 972454857p 0 972529851p 1 975979575p 0 976054569p 1 976129563p 0 979579287p 1
+ 979654281p 0 979729275p 1 983178999p 0 983253993p 1 983328987p 0 986778711p 1
+ 986853705p 0 986928699p 1 990378423p 0 990453417p 1 990528411p 0 993978135p 1
+ 994053129p 0 994128123p 1 997577847p 0 997652841p 1 997727835p 0 1001177559p 1
+ 1001252553p 0 1001327547p 1 1004777271p 0 1004852265p 1 1004927259p 0 1008376983p 1
+ 1008451977p 0 1008526971p 1 1011976695p 0 1012051689p 1 1012126683p 0 1015576407p 1
+ 1015651401p 0 1015726395p 1 1016626323p 0 1017976215p 1 1019176119p 0 1019251113p 1
+ 1019326107p 0 1022775831p 1 1022850825p 0 1022925819p 1 1026375543p 0 1026450537p 1
+ 1026525531p 0 1029975255p 1 1030050249p 0 1030125243p 1 1033574967p 0 1033649961p 1
+ 1033724955p 0 1037174679p 1 1037249673p 0 1037324667p 1 1040774391p 0 1040849385p 1
+ 1040924379p 0 1044374103p 1 1044449097p 0 1044524091p 1 1047973815p 0 1048048809p 1
+ 1048123803p 0 1051573527p 1 1051648521p 0 1051723515p 1 1055173239p 0 1055248233p 1
+ 1055323227p 0 1058772951p 1 1058847945p 0 1058922939p 1 1062372663p 0 1062447657p 1
+ 1062522651p 0 1065972375p 1 1066047369p 0 1066122363p 1 1069572087p 0 1069647081p 1
+ 1069722075p 0 1070622003p 1 1071971895p 0 1073171799p 1 1073246793p 0 1073321787p 1
+ 1076771511p 0 1076846505p 1 1076921499p 0 1076996493p 1 1080371223p 0 1080446217p 1
+ 1080521211p 0 1083970935p 1 1084045929p 0 1084120923p 1 1087570647p 0 1087645641p 1
+ 1087720635p 0 1091170359p 1 1091245353p 0 1091320347p 1 1094770071p 0 1094845065p 1
+ 1094920059p 0 1098369783p 1 1098444777p 0 1098519771p 1 1101969495p 0 1102044489p 1
+ 1102119483p 0 1105569207p 1 1105644201p 0 1105719195p 1 1109168919p 0 1109243913p 1
+ 1109318907p 0 1112768631p 1 1112843625p 0 1112918619p 1 1116368343p 0 1116443337p 1
+ 1116518331p 0 1119968055p 1 1120043049p 0 1120118043p 1 1123567767p 0 1123642761p 1
+ 1123717755p 0 1124617683p 1 1125967575p 0 1127167479p 1 1127242473p 0 1127317467p 1
+ 1130767191p 0 1130842185p 1 1130917179p 0 1134366903p 1 1134441897p 0 1134516891p 1
+ 1137966615p 0 1138041609p 1 1138116603p 0 1141566327p 1 1141641321p 0 1141716315p 1
+ 1145166039p 0 1145241033p 1 1145316027p 0 1148765751p 1 1148840745p 0 1148915739p 1
+ 1152365463p 0 1152440457p 1 1152515451p 0 1155965175p 1 1156040169p 0 1156115163p 1
+ 1159564887p 0 1159639881p 1 1159714875p 0 1163164599p 1 1163239593p 0 1163314587p 1
+ 1166764311p 0 1166839305p 1 1166914299p 0 1170364023p 1 1170439017p 0 1170514011p 1
+ 1173963735p 0 1174038729p 1 1174113723p 0 1177563447p 1 1177638441p 0 1177713435p 1
+ 1178613363p 0 1179963255p 1 1181163159p 0 1181238153p 1 1181313147p 0 1184762871p 1
+ 1184837865p 0 1184912859p 1 1184987853p 0 1188362583p 1 1188437577p 0 1188512571p 1
+ 1191962295p 0 1192037289p 1 1192112283p 0 1195562007p 1 1195637001p 0 1195711995p 1
+ 1199161719p 0 1199236713p 1 1199311707p 0 1202761431p 1 1202836425p 0 1202911419p 1
+ 1206361143p 0 1206436137p 1 1206511131p 0 1209960855p 1 1210035849p 0 1210110843p 1
+ 1213560567p 0 1213635561p 1 1213710555p 0 1217160279p 1 1217235273p 0 1217310267p 1
+ 1220759991p 0 1220834985p 1 1220909979p 0 1224359703p 1 1224434697p 0 1224509691p 1
+ 1227959415p 0 1228034409p 1 1228109403p 0 1231559127p 1 1231634121p 0 1231709115p 1
+ 1232609043p 0 1233958935p 1 1235158839p 0 1235233833p 1 1235308827p 0 1238758551p 1
+ 1238833545p 0 1238908539p 1 1242358263p 0 1242433257p 1 1242508251p 0 1245957975p 1
+ 1246032969p 0 1246107963p 1 1249557687p 0 1249632681p 1 1249707675p 0 1253157399p 1
+ 1253232393p 0 1253307387p 1 1256757111p 0 1256832105p 1 1256907099p 0 1260356823p 1
+ 1260431817p 0 1260506811p 1 1263956535p 0 1264031529p 1 1264106523p 0 1267556247p 1
+ 1267631241p 0 1267706235p 1 1271155959p 0 1271230953p 1 1271305947p 0 1274755671p 1
+ 1274830665p 0 1274905659p 1 1278355383p 0 1278430377p 1 1278505371p 0 1281955095p 1
+ 1282030089p 0 1282105083p 1 1285554807p 0 1285629801p 1 1285704795p 0 1286604723p 1
+ 1287954615p 0 1289154519p 1 1289229513p 0 1289304507p 1 1292754231p 0 1292829225p 1
+ 1292904219p 0 1292979213p 1 1296353943p 0 1296428937p 1 1296503931p 0 1299953655p 1
+ 1300028649p 0 1300103643p 1 1303553367p 0 1303628361p 1 1303703355p 0 1307153079p 1
+ 1307228073p 0 1307303067p 1 1310752791p 0 1310827785p 1 1310902779p 0 1314352503p 1
+ 1314427497p 0 1314502491p 1 1317952215p 0 1318027209p 1 1318102203p 0 1321551927p 1
+ 1321626921p 0 1321701915p 1 1325151639p 0 1325226633p 1 1325301627p 0 1328751351p 1
+ 1328826345p 0 1328901339p 1 1332351063p 0 1332426057p 1 1332501051p 0 1335950775p 1
+ 1336025769p 0 1336100763p 1 1339550487p 0 1339625481p 1 1339700475p 0 1340600403p 1
+ 1341950295p 0 1343150199p 1 1343225193p 0 1343300187p 1 1346749911p 0 1346824905p 1
+ 1346899899p 0 1350349623p 1 1350424617p 0 1350499611p 1 1353949335p 0 1354024329p 1
+ 1354099323p 0 1357549047p 1 1357624041p 0 1357699035p 1 1361148759p 0 1361223753p 1
+ 1361298747p 0 1364748471p 1 1364823465p 0 1364898459p 1 1368348183p 0 1368423177p 1
+ 1368498171p 0 1371947895p 1 1372022889p 0 1372097883p 1 1375547607p 0 1375622601p 1
+ 1375697595p 0 1379147319p 1 1379222313p 0 1379297307p 1 1382747031p 0 1382822025p 1
+ 1382897019p 0 1386346743p 1 1386421737p 0 1386496731p 1 1389946455p 0 1390021449p 1
+ 1390096443p 0 1393546167p 1 1393621161p 0 1393696155p 1 1394596083p 0 1395945975p 1
+ 1397145879p 0 1397220873p 1 1397295867p 0 1400745591p 1 1400820585p 0 1400895579p 1
+ 1400970573p 0 1404345303p 1 1404420297p 0 1404495291p 1 1407945015p 0 1408020009p 1
+ 1408095003p 0 1411544727p 1 1411619721p 0 1411694715p 1 1415144439p 0 1415219433p 1
+ 1415294427p 0 1418744151p 1 1418819145p 0 1418894139p 1 1422343863p 0 1422418857p 1
+ 1422493851p 0 1425943575p 1 1426018569p 0 1426093563p 1 1429543287p 0 1429618281p 1
+ 1429693275p 0 1433142999p 1 1433217993p 0 1433292987p 1 1436742711p 0 1436817705p 1
+ 1436892699p 0 1440342423p 1 1440417417p 0 1440492411p 1 1443942135p 0 1444017129p 1
+ 1444092123p 0 1447541847p 1 1447616841p 0 1447691835p 1 1448591763p 0 1449941655p 1
+ 1451141559p 0 1451216553p 1 1451291547p 0 1454741271p 1 1454816265p 0 1454891259p 1
+ 1458340983p 0 1458415977p 1 1458490971p 0 1461940695p 1 1462015689p 0 1462090683p 1
+ 1465540407p 0 1465615401p 1 1465690395p 0 1469140119p 1 1469215113p 0 1469290107p 1
+ 1472739831p 0 1472814825p 1 1472889819p 0 1476339543p 1 1476414537p 0 1476489531p 1
+ 1479939255p 0 1480014249p 1 1480089243p 0 1483538967p 1 1483613961p 0 1483688955p 1
+ 1487138679p 0 1487213673p 1 1487288667p 0 1490738391p 1 1490813385p 0 1490888379p 1
+ 1494338103p 0 1494413097p 1 1494488091p 0 1497937815p 1 1498012809p 0 1498087803p 1
+ 1501537527p 0 1501612521p 1 1501687515p 0 1502587443p 1 1503937335p 0 1505137239p 1
+ 1505212233p 0 1505287227p 1 1508736951p 0 1508811945p 1 1508886939p 0 1508961933p 1
+ 1512336663p 0 1512411657p 1 1512486651p 0 1515936375p 1 1516011369p 0 1516086363p 1
+ 1519536087p 0 1519611081p 1 1519686075p 0 1523135799p 1 1523210793p 0 1523285787p 1
+ 1526735511p 0 1526810505p 1 1526885499p 0 1530335223p 1 1530410217p 0 1530485211p 1
+ 1533934935p 0 1534009929p 1 1534084923p 0 1537534647p 1 1537609641p 0 1537684635p 1
+ 1541134359p 0 1541209353p 1 1541284347p 0 1544734071p 1 1544809065p 0 1544884059p 1
+ 1548333783p 0 1548408777p 1 1548483771p 0 1551933495p 1 1552008489p 0 1552083483p 1
+ 1555533207p 0 1555608201p 1 1555683195p 0 1556583123p 1 1557933015p 0 1559132919p 1
+ 1559207913p 0 1559282907p 1 1562732631p 0 1562807625p 1 1562882619p 0 1566332343p 1
+ 1566407337p 0 1566482331p 1 1569932055p 0 1570007049p 1 1570082043p 0 1573531767p 1
+ 1573606761p 0 1573681755p 1 1577131479p 0 1577206473p 1 1577281467p 0 1580731191p 1
+ 1580806185p 0 1580881179p 1 1584330903p 0 1584405897p 1 1584480891p 0 1587930615p 1
+ 1588005609p 0 1588080603p 1 1591530327p 0 1591605321p 1 1591680315p 0 1595130039p 1
+ 1595205033p 0 1595280027p 1 1598729751p 0 1598804745p 1 1598879739p 0 1602329463p 1
+ 1602404457p 0 1602479451p 1 1605929175p 0 1606004169p 1 1606079163p 0 1609528887p 1
+ 1609603881p 0 1609678875p 1 1610578803p 0 1611928695p 1 1613128599p 0 1613203593p 1
+ 1613278587p 0 1616728311p 1 1616803305p 0 1616878299p 1 1616953293p 0 1620328023p 1
+ 1620403017p 0 1620478011p 1 1623927735p 0 1624002729p 1 1624077723p 0 1627527447p 1
+ 1627602441p 0 1627677435p 1 1631127159p 0 1631202153p 1 1631277147p 0 1634726871p 1
+ 1634801865p 0 1634876859p 1 1638326583p 0 1638401577p 1 1638476571p 0 1641926295p 1
+ 1642001289p 0 1642076283p 1 1645526007p 0 1645601001p 1 1645675995p 0 1649125719p 1
+ 1649200713p 0 1649275707p 1 1652725431p 0 1652800425p 1 1652875419p 0 1656325143p 1
+ 1656400137p 0 1656475131p 1 1659924855p 0 1659999849p 1 1660074843p 0 1663524567p 1
+ 1663599561p 0 1663674555p 1 1664574483p 0 1665924375p 1 1667124279p 0 1667199273p 1
+ 1667274267p 0 1670723991p 1 1670798985p 0 1670873979p 1 1674323703p 0 1674398697p 1
+ 1674473691p 0 1677923415p 1 1677998409p 0 1678073403p 1 1681523127p 0 1681598121p 1
+ 1681673115p 0 1685122839p 1 1685197833p 0 1685272827p 1 1688722551p 0 1688797545p 1
+ 1688872539p 0 1692322263p 1 1692397257p 0 1692472251p 1 1695921975p 0 1695996969p 1
+ 1696071963p 0 1699521687p 1 1699596681p 0 1699671675p 1 1703121399p 0 1703196393p 1
+ 1703271387p 0 1706721111p 1 1706796105p 0 1706871099p 1 1710320823p 0 1710395817p 1
+ 1710470811p 0 1713920535p 1 1713995529p 0 1714070523p 1 1717520247p 0 1717595241p 1
+ 1717670235p 0 1718570163p 1 1719920055p 0 1721119959p 1 1721194953p 0 1721269947p 1
+ 1724719671p 0 1724794665p 1 1724869659p 0 1724944653p 1 1728319383p 0 1728394377p 1
+ 1728469371p 0 1731919095p 1 1731994089p 0 1732069083p 1 1735518807p 0 1735593801p 1
+ 1735668795p 0 1739118519p 1 1739193513p 0 1739268507p 1 1742718231p 0 1742793225p 1
+ 1742868219p 0 1746317943p 1 1746392937p 0 1746467931p 1 1749917655p 0 1749992649p 1
+ 1750067643p 0 1753517367p 1 1753592361p 0 1753667355p 1 1757117079p 0 1757192073p 1
+ 1757267067p 0 1760716791p 1 1760791785p 0 1760866779p 1 1764316503p 0 1764391497p 1
+ 1764466491p 0 1767916215p 1 1767991209p 0 1768066203p 1 1771515927p 0 1771590921p 1
+ 1771665915p 0 1772565843p 1 1773915735p 0 1775115639p 1 1775190633p 0 1775265627p 1
+ 1778715351p 0 1778790345p 1 1778865339p 0 1782315063p 1 1782390057p 0 1782465051p 1
+ 1785914775p 0 1785989769p 1 1786064763p 0 1789514487p 1 1789589481p 0 1789664475p 1
+ 1793114199p 0 1793189193p 1 1793264187p 0 1796713911p 1 1796788905p 0 1796863899p 1
+ 1800313623p 0 1800388617p 1 1800463611p 0 1803913335p 1 1803988329p 0 1804063323p 1
+ 1807513047p 0 1807588041p 1 1807663035p 0 1811112759p 1 1811187753p 0 1811262747p 1
+ 1814712471p 0 1814787465p 1 1814862459p 0 1818312183p 1 1818387177p 0 1818462171p 1
+ 1821911895p 0 1821986889p 1 1822061883p 0 1825511607p 1 1825586601p 0 1825661595p 1
+ 1826561523p 0 1827911415p 1 1829111319p 0 1829186313p 1 1829261307p 0 1832711031p 1
+ 1832786025p 0 1832861019p 1 1832936013p 0 1836310743p 1 1836385737p 0 1836460731p 1
+ 1839910455p 0 1839985449p 1 1840060443p 0 1843510167p 1 1843585161p 0 1843660155p 1
+ 1847109879p 0 1847184873p 1 1847259867p 0 1850709591p 1 1850784585p 0 1850859579p 1
+ 1854309303p 0 1854384297p 1 1854459291p 0 1857909015p 1 1857984009p 0 1858059003p 1
+ 1861508727p 0 1861583721p 1 1861658715p 0 1865108439p 1 1865183433p 0 1865258427p 1
+ 1868708151p 0 1868783145p 1 1868858139p 0 1872307863p 1 1872382857p 0 1872457851p 1
+ 1875907575p 0 1875982569p 1 1876057563p 0 1879507287p 1 1879582281p 0 1879657275p 1
+ 1880557203p 0 1881907095p 1 1883106999p 0 1883181993p 1 1883256987p 0 1886706711p 1
+ 1886781705p 0 1886856699p 1 1890306423p 0 1890381417p 1 1890456411p 0 1893906135p 1
+ 1893981129p 0 1894056123p 1 1897505847p 0 1897580841p 1 1897655835p 0 1901105559p 1
+ 1901180553p 0 1901255547p 1 1904705271p 0 1904780265p 1 1904855259p 0 1908304983p 1
+ 1908379977p 0 1908454971p 1 1911904695p 0 1911979689p 1 1912054683p 0 1915504407p 1
+ 1915579401p 0 1915654395p 1 1919104119p 0 1919179113p 1 1919254107p 0 1922703831p 1
+ 1922778825p 0 1922853819p 1 1926303543p 0 1926378537p 1 1926453531p 0 1929903255p 1
+ 1929978249p 0 1930053243p 1 1933502967p 0 1933577961p 1 1933652955p 0 1934552883p 1
+ 1935902775p 0 1937102679p 1 1937177673p 0 1937252667p 1 1940702391p 0 1940777385p 1
+ 1940852379p 0 1940927373p 1 1944302103p 0 1944377097p 1 1944452091p 0 1947901815p 1
+ 1947976809p 0 1948051803p 1 1951501527p 0 1951576521p 1 1951651515p 0 1955101239p 1
+ 1955176233p 0 1955251227p 1 1958700951p 0 1958775945p 1 1958850939p 0 1962300663p 1
+ 1962375657p 0 1962450651p 1 1965900375p 0 1965975369p 1 1966050363p 0 1969500087p 1
+ 1969575081p 0 1969650075p 1 1973099799p 0 1973174793p 1 1973249787p 0 1976699511p 1
+ 1976774505p 0 1976849499p 1 1980299223p 0 1980374217p 1 1980449211p 0 1983898935p 1
+ 1983973929p 0 1984048923p 1 1987498647p 0 1987573641p 1 1987648635p 0 1988548563p 1
+ 1989898455p 0 1991098359p 1 1991173353p 0 1991248347p 1 1994698071p 0 1994773065p 1
+ 1994848059p 0 1998297783p 1 1998372777p 0 1998447771p 1 2001897495p 0 2001972489p 1
+ 2002047483p 0 2005497207p 1 2005572201p 0 2005647195p 1 2009096919p 0 2009171913p 1
+ 2009246907p 0 2012696631p 1 2012771625p 0 2012846619p 1 2016296343p 0 2016371337p 1
+ 2016446331p 0 2019896055p 1 2019971049p 0 2020046043p 1 2023495767p 0 2023570761p 1
+ 2023645755p 0 2027095479p 1 2027170473p 0 2027245467p 1 2030695191p 0 2030770185p 1
+ 2030845179p 0 2034294903p 1 2034369897p 0 2034444891p 1 2037894615p 0 2037969609p 1
+ 2038044603p 0 2041494327p 1 2041569321p 0 2041644315p 1 2042544243p 0 2043894135p 1
+ 2045094039p 0 2045169033p 1 2045244027p 0 2048693751p 1 2048768745p 0 2048843739p 1
+ 2048918733p 0 2052293463p 1 2052368457p 0 2052443451p 1 2055893175p 0 2055968169p 1
+ 2056043163p 0 2059492887p 1 2059567881p 0 2059642875p 1 2063092599p 0 2063167593p 1
+ 2063242587p 0 2066692311p 1 2066767305p 0 2066842299p 1 2070292023p 0 2070367017p 1
+ 2070442011p 0 2073891735p 1 2073966729p 0 2074041723p 1 2077491447p 0 2077566441p 1
+ 2077641435p 0 2081091159p 1 2081166153p 0 2081241147p 1 2084690871p 0 2084765865p 1
+ 2084840859p 0 2088290583p 1 2088365577p 0 2088440571p 1 2091890295p 0 2091965289p 1
+ 2092040283p 0 2095490007p 1 2095565001p 0 2095639995p 1 2096539923p 0 2097889815p 1
+ 2099089719p 0 2099164713p 1 2099239707p 0 2102689431p 1 2102764425p 0 2102839419p 1
+ 2106289143p 0 2106364137p 1 2106439131p 0 2109888855p 1 2109963849p 0 2110038843p 1
+ 2113488567p 0 2113563561p 1 2113638555p 0 2117088279p 1 2117163273p 0 2117238267p 1
+ 2120687991p 0 2120762985p 1 2120837979p 0 2124287703p 1 2124362697p 0 2124437691p 1
+ 2127887415p 0 2127962409p 1 2128037403p 0 2131487127p 1 2131562121p 0 2131637115p 1
+ 2135086839p 0 2135161833p 1 2135236827p 0 2138686551p 1 2138761545p 0 2138836539p 1
+ 2142286263p 0 2142361257p 1 2142436251p 0 2145885975p 1 2145960969p 0 2146035963p 1
+ 2149485687p 0 2149560681p 1 2149635675p 0 2150535603p 1 2151885495p 0 2153085399p 1
+ 2153160393p 0 2153235387p 1 2156685111p 0 2156760105p 1 2156835099p 0 2156910093p 1
+ 2160284823p 0 2160359817p 1 2160434811p 0 2163884535p 1 2163959529p 0 2164034523p 1
+ 2167484247p 0 2167559241p 1 2167634235p 0 2171083959p 1 2171158953p 0 2171233947p 1
+ 2174683671p 0 2174758665p 1 2174833659p 0 2178283383p 1 2178358377p 0 2178433371p 1
+ 2181883095p 0 2181958089p 1 2182033083p 0 2185482807p 1 2185557801p 0 2185632795p 1
+ 2189082519p 0 2189157513p 1 2189232507p 0 2192682231p 1 2192757225p 0 2192832219p 1
+ 2196281943p 0 2196356937p 1 2196431931p 0 2199881655p 1 2199956649p 0 2200031643p 1
+ 2203481367p 0 2203556361p 1 2203631355p 0 2204531283p 1 2205881175p 0 2207081079p 1
+ 2207156073p 0 2207231067p 1 2210680791p 0 2210755785p 1 2210830779p 0 2214280503p 1
+ 2214355497p 0 2214430491p 1 2217880215p 0 2217955209p 1 2218030203p 0 2221479927p 1
+ 2221554921p 0 2221629915p 1 2225079639p 0 2225154633p 1 2225229627p 0 2228679351p 1
+ 2228754345p 0 2228829339p 1 2232279063p 0 2232354057p 1 2232429051p 0 2235878775p 1
+ 2235953769p 0 2236028763p 1 2239478487p 0 2239553481p 1 2239628475p 0 2243078199p 1
+ 2243153193p 0 2243228187p 1 2246677911p 0 2246752905p 1 2246827899p 0 2250277623p 1
+ 2250352617p 0 2250427611p 1 2253877335p 0 2253952329p 1 2254027323p 0 2257477047p 1
+ 2257552041p 0 2257627035p 1 2258526963p 0 2259876855p 1 2261076759p 0 2261151753p 1
+ 2261226747p 0 2264676471p 1 2264751465p 0 2264826459p 1 2264901453p 0 2268276183p 1
+ 2268351177p 0 2268426171p 1 2271875895p 0 2271950889p 1 2272025883p 0 2275475607p 1
+ 2275550601p 0 2275625595p 1 2279075319p 0 2279150313p 1 2279225307p 0 2282675031p 1
+ 2282750025p 0 2282825019p 1 2286274743p 0 2286349737p 1 2286424731p 0 2289874455p 1
+ 2289949449p 0 2290024443p 1 2293474167p 0 2293549161p 1 2293624155p 0 2297073879p 1
+ 2297148873p 0 2297223867p 1 2300673591p 0 2300748585p 1 2300823579p 0 2304273303p 1
+ 2304348297p 0 2304423291p 1 2307873015p 0 2307948009p 1 2308023003p 0 2311472727p 1
+ 2311547721p 0 2311622715p 1 2312522643p 0 2313872535p 1 2315072439p 0 2315147433p 1
+ 2315222427p 0 2318672151p 1 2318747145p 0 2318822139p 1 2322271863p 0 2322346857p 1
+ 2322421851p 0 2325871575p 1 2325946569p 0 2326021563p 1 2329471287p 0 2329546281p 1
+ 2329621275p 0 2333070999p 1 2333145993p 0 2333220987p 1 2336670711p 0 2336745705p 1
+ 2336820699p 0 2340270423p 1 2340345417p 0 2340420411p 1 2343870135p 0 2343945129p 1
+ 2344020123p 0 2347469847p 1 2347544841p 0 2347619835p 1 2351069559p 0 2351144553p 1
+ 2351219547p 0 2354669271p 1 2354744265p 0 2354819259p 1 2358268983p 0 2358343977p 1
+ 2358418971p 0 2361868695p 1 2361943689p 0 2362018683p 1 2365468407p 0 2365543401p 1
+ 2365618395p 0 2366518323p 1 2367868215p 0 2369068119p 1 2369143113p 0 2369218107p 1
+ 2372667831p 0 2372742825p 1 2372817819p 0 2372892813p 1 2376267543p 0 2376342537p 1
+ 2376417531p 0 2379867255p 1 2379942249p 0 2380017243p 1 2383466967p 0 2383541961p 1
+ 2383616955p 0 2387066679p 1 2387141673p 0 2387216667p 1 2390666391p 0 2390741385p 1
+ 2390816379p 0 2394266103p 1 2394341097p 0 2394416091p 1 2397865815p 0 2397940809p 1
+ 2398015803p 0 2401465527p 1 2401540521p 0 2401615515p 1 2405065239p 0 2405140233p 1
+ 2405215227p 0 2408664951p 1 2408739945p 0 2408814939p 1 2412264663p 0 2412339657p 1
+ 2412414651p 0 2415864375p 1 2415939369p 0 2416014363p 1 2419464087p 0 2419539081p 1
+ 2419614075p 0 2420514003p 1 2421863895p 0 2423063799p 1 2423138793p 0 2423213787p 1
+ 2426663511p 0 2426738505p 1 2426813499p 0 2430263223p 1 2430338217p 0 2430413211p 1
+ 2433862935p 0 2433937929p 1 2434012923p 0 2437462647p 1 2437537641p 0 2437612635p 1
+ 2441062359p 0 2441137353p 1 2441212347p 0 2444662071p 1 2444737065p 0 2444812059p 1
+ 2448261783p 0 2448336777p 1 2448411771p 0 2451861495p 1 2451936489p 0 2452011483p 1
+ 2455461207p 0 2455536201p 1 2455611195p 0 2459060919p 1 2459135913p 0 2459210907p 1
+ 2462660631p 0 2462735625p 1 2462810619p 0 2466260343p 1 2466335337p 0 2466410331p 1
+ 2469860055p 0 2469935049p 1 2470010043p 0 2473459767p 1 2473534761p 0 2473609755p 1
+ 2474509683p 0 2475859575p 1 2477059479p 0 2477134473p 1 2477209467p 0 2480659191p 1
+ 2480734185p 0 2480809179p 1 2480884173p 0 2484258903p 1 2484333897p 0 2484408891p 1
+ 2487858615p 0 2487933609p 1 2488008603p 0 2491458327p 1 2491533321p 0 2491608315p 1
+ 2495058039p 0 2495133033p 1 2495208027p 0 2498657751p 1 2498732745p 0 2498807739p 1
+ 2502257463p 0 2502332457p 1 2502407451p 0 2505857175p 1 2505932169p 0 2506007163p 1
+ 2509456887p 0 2509531881p 1 2509606875p 0 2513056599p 1 2513131593p 0 2513206587p 1
+ 2516656311p 0 2516731305p 1 2516806299p 0 2520256023p 1 2520331017p 0 2520406011p 1
+ 2523855735p 0 2523930729p 1 2524005723p 0 2527455447p 1 2527530441p 0 2527605435p 1
+ 2528505363p 0 2529855255p 1 2531055159p 0 2531130153p 1 2531205147p 0 2534654871p 1
+ 2534729865p 0 2534804859p 1 2538254583p 0 2538329577p 1 2538404571p 0 2541854295p 1
+ 2541929289p 0 2542004283p 1 2545454007p 0 2545529001p 1 2545603995p 0 2549053719p 1
+ 2549128713p 0 2549203707p 1 2552653431p 0 2552728425p 1 2552803419p 0 2556253143p 1
+ 2556328137p 0 2556403131p 1 2559852855p 0 2559927849p 1 2560002843p 0 2563452567p 1
+ 2563527561p 0 2563602555p 1 2567052279p 0 2567127273p 1 2567202267p 0 2570651991p 1
+ 2570726985p 0 2570801979p 1 2574251703p 0 2574326697p 1 2574401691p 0 2577851415p 1
+ 2577926409p 0 2578001403p 1 2581451127p 0 2581526121p 1 2581601115p 0 2582501043p 1
+ 2583850935p 0 2585050839p 1 2585125833p 0 2585200827p 1 2588650551p 0 2588725545p 1
+ 2588800539p 0 2588875533p 1 2592250263p 0 2592325257p 1 2592400251p 0 2595849975p 1
+ 2595924969p 0 2595999963p 1 2599449687p 0 2599524681p 1 2599599675p 0 2603049399p 1
+ 2603124393p 0 2603199387p 1 2606649111p 0 2606724105p 1 2606799099p 0 2610248823p 1
+ 2610323817p 0 2610398811p 1 2613848535p 0 2613923529p 1 2613998523p 0 2617448247p 1
+ 2617523241p 0 2617598235p 1 2621047959p 0 2621122953p 1 2621197947p 0 2624647671p 1
+ 2624722665p 0 2624797659p 1 2628247383p 0 2628322377p 1 2628397371p 0 2631847095p 1
+ 2631922089p 0 2631997083p 1 2635446807p 0 2635521801p 1 2635596795p 0 2636496723p 1
+ 2637846615p 0 2639046519p 1 2639121513p 0 2639196507p 1 2642646231p 0 2642721225p 1
+ 2642796219p 0 2646245943p 1 2646320937p 0 2646395931p 1 2649845655p 0 2649920649p 1
+ 2649995643p 0 2653445367p 1 2653520361p 0 2653595355p 1 2657045079p 0 2657120073p 1
+ 2657195067p 0 2660644791p 1 2660719785p 0 2660794779p 1 2664244503p 0 2664319497p 1
+ 2664394491p 0 2667844215p 1 2667919209p 0 2667994203p 1 2671443927p 0 2671518921p 1
+ 2671593915p 0 2675043639p 1 2675118633p 0 2675193627p 1 2678643351p 0 2678718345p 1
+ 2678793339p 0 2682243063p 1 2682318057p 0 2682393051p 1 2685842775p 0 2685917769p 1
+ 2685992763p 0 2689442487p 1 2689517481p 0 2689592475p 1 2690492403p 0 2691842295p 1
+ 2693042199p 0 2693117193p 1 2693192187p 0 2696641911p 1 2696716905p 0 2696791899p 1
+ 2696866893p 0 2700241623p 1 2700316617p 0 2700391611p 1 2703841335p 0 2703916329p 1
+ 2703991323p 0 2707441047p 1 2707516041p 0 2707591035p 1 2711040759p 0 2711115753p 1
+ 2711190747p 0 2714640471p 1 2714715465p 0 2714790459p 1 2718240183p 0 2718315177p 1
+ 2718390171p 0 2721839895p 1 2721914889p 0 2721989883p 1 2725439607p 0 2725514601p 1
+ 2725589595p 0 2729039319p 1 2729114313p 0 2729189307p 1 2732639031p 0 2732714025p 1
+ 2732789019p 0 2736238743p 1 2736313737p 0 2736388731p 1 2739838455p 0 2739913449p 1
+ 2739988443p 0 2743438167p 1 2743513161p 0 2743588155p 1 2744488083p 0 2745837975p 1
+ 2747037879p 0 2747112873p 1 2747187867p 0 2750637591p 1 2750712585p 0 2750787579p 1
+ 2754237303p 0 2754312297p 1 2754387291p 0 2757837015p 1 2757912009p 0 2757987003p 1
+ 2761436727p 0 2761511721p 1 2761586715p 0 2765036439p 1 2765111433p 0 2765186427p 1
+ 2768636151p 0 2768711145p 1 2768786139p 0 2772235863p 1 2772310857p 0 2772385851p 1
+ 2775835575p 0 2775910569p 1 2775985563p 0 2779435287p 1 2779510281p 0 2779585275p 1
+ 2783034999p 0 2783109993p 1 2783184987p 0 2786634711p 1 2786709705p 0 2786784699p 1
+ 2790234423p 0 2790309417p 1 2790384411p 0 2793834135p 1 2793909129p 0 2793984123p 1
+ 2797433847p 0 2797508841p 1 2797583835p 0 2798483763p 1 2799833655p 0 2801033559p 1
+ 2801108553p 0 2801183547p 1 2804633271p 0 2804708265p 1 2804783259p 0 2804858253p 1
+ 2808232983p 0 2808307977p 1 2808382971p 0 2811832695p 1 2811907689p 0 2811982683p 1
+ 2815432407p 0 2815507401p 1 2815582395p 0 2819032119p 1 2819107113p 0 2819182107p 1
+ 2822631831p 0 2822706825p 1 2822781819p 0 2826231543p 1 2826306537p 0 2826381531p 1
+ 2829831255p 0 2829906249p 1 2829981243p 0 2833430967p 1 2833505961p 0 2833580955p 1
+ 2837030679p 0 2837105673p 1 2837180667p 0 2840630391p 1 2840705385p 0 2840780379p 1
+ 2844230103p 0 2844305097p 1 2844380091p 0 2847829815p 1 2847904809p 0 2847979803p 1
+ 2851429527p 0 2851504521p 1 2851579515p 0 2852479443p 1 2853829335p 0 2855029239p 1
+ 2855104233p 0 2855179227p 1 2858628951p 0 2858703945p 1 2858778939p 0 2862228663p 1
+ 2862303657p 0 2862378651p 1 2865828375p 0 2865903369p 1 2865978363p 0 2869428087p 1
+ 2869503081p 0 2869578075p 1 2873027799p 0 2873102793p 1 2873177787p 0 2876627511p 1
+ 2876702505p 0 2876777499p 1 2880227223p 0 2880302217p 1 2880377211p 0 2883826935p 1
+ 2883901929p 0 2883976923p 1 2887426647p 0 2887501641p 1 2887576635p 0 2891026359p 1
+ 2891101353p 0 2891176347p 1 2894626071p 0 2894701065p 1 2894776059p 0 2898225783p 1
+ 2898300777p 0 2898375771p 1 2901825495p 0 2901900489p 1 2901975483p 0 2905425207p 1
+ 2905500201p 0 2905575195p 1 2906475123p 0 2907825015p 1 2909024919p 0 2909099913p 1
+ 2909174907p 0 2912624631p 1 2912699625p 0 2912774619p 1 2912849613p 0 2916224343p 1
+ 2916299337p 0 2916374331p 1 2919824055p 0 2919899049p 1 2919974043p 0 2923423767p 1
+ 2923498761p 0 2923573755p 1 2927023479p 0 2927098473p 1 2927173467p 0 2930623191p 1
+ 2930698185p 0 2930773179p 1 2934222903p 0 2934297897p 1 2934372891p 0 2937822615p 1
+ 2937897609p 0 2937972603p 1 2941422327p 0 2941497321p 1 2941572315p 0 2945022039p 1
+ 2945097033p 0 2945172027p 1 2948621751p 0 2948696745p 1 2948771739p 0 2952221463p 1
+ 2952296457p 0 2952371451p 1 2955821175p 0 2955896169p 1 2955971163p 0 2959420887p 1
+ 2959495881p 0 2959570875p 1 2960470803p 0 2961820695p 1 2963020599p 0 2963095593p 1
+ 2963170587p 0 2966620311p 1 2966695305p 0 2966770299p 1 2970220023p 0 2970295017p 1
+ 2970370011p 0 2973819735p 1 2973894729p 0 2973969723p 1 2977419447p 0 2977494441p 1
+ 2977569435p 0 2981019159p 1 2981094153p 0 2981169147p 1 2984618871p 0 2984693865p 1
+ 2984768859p 0 2988218583p 1 2988293577p 0 2988368571p 1 2991818295p 0 2991893289p 1
+ 2991968283p 0 2995418007p 1 2995493001p 0 2995567995p 1 2999017719p 0 2999092713p 1
+ 2999167707p 0 3002617431p 1 3002692425p 0 3002767419p 1 3006217143p 0 3006292137p 1
+ 3006367131p 0 3009816855p 1 3009891849p 0 3009966843p 1 3013416567p 0 3013491561p 1
+ 3013566555p 0 3014466483p 1 3015816375p 0 3017016279p 1 3017091273p 0 3017166267p 1
+ 3020615991p 0 3020690985p 1 3020765979p 0 3020840973p 1 3024215703p 0 3024290697p 1
+ 3024365691p 0 3027815415p 1 3027890409p 0 3027965403p 1 3031415127p 0 3031490121p 1
+ 3031565115p 0 3035014839p 1 3035089833p 0 3035164827p 1 3038614551p 0 3038689545p 1
+ 3038764539p 0 3042214263p 1 3042289257p 0 3042364251p 1 3045813975p 0 3045888969p 1
+ 3045963963p 0 3049413687p 1 3049488681p 0 3049563675p 1 3053013399p 0 3053088393p 1
+ 3053163387p 0 3056613111p 1 3056688105p 0 3056763099p 1 3060212823p 0 3060287817p 1
+ 3060362811p 0 3063812535p 1 3063887529p 0 3063962523p 1 3067412247p 0 3067487241p 1
+ 3067562235p 0 3068462163p 1 3069812055p 0 3071011959p 1 3071086953p 0 3071161947p 1
+ 3074611671p 0 3074686665p 1 3074761659p 0 3078211383p 1 3078286377p 0 3078361371p 1
+ 3081811095p 0 3081886089p 1 3081961083p 0 3085410807p 1 3085485801p 0 3085560795p 1
+ 3089010519p 0 3089085513p 1 3089160507p 0 3092610231p 1 3092685225p 0 3092760219p 1
+ 3096209943p 0 3096284937p 1 3096359931p 0 3099809655p 1 3099884649p 0 3099959643p 1
+ 3103409367p 0 3103484361p 1 3103559355p 0 3107009079p 1 3107084073p 0 3107159067p 1
+ 3110608791p 0 3110683785p 1 3110758779p 0 3114208503p 1 3114283497p 0 3114358491p 1
+ 3117808215p 0 3117883209p 1 3117958203p 0 3121407927p 1 3121482921p 0 3121557915p 1
+ 3122457843p 0 3123807735p 1 3125007639p 0 3125082633p 1 3125157627p 0 3128607351p 1
+ 3128682345p 0 3128757339p 1 3128832333p 0 3132207063p 1 3132282057p 0 3132357051p 1
+ 3135806775p 0 3135881769p 1 3135956763p 0 3139406487p 1 3139481481p 0 3139556475p 1
+ 3143006199p 0 3143081193p 1 3143156187p 0 3146605911p 1 3146680905p 0 3146755899p 1
+ 3150205623p 0 3150280617p 1 3150355611p 0 3153805335p 1 3153880329p 0 3153955323p 1
+ 3157405047p 0 3157480041p 1 3157555035p 0 3161004759p 1 3161079753p 0 3161154747p 1
+ 3164604471p 0 3164679465p 1 3164754459p 0 3168204183p 1 3168279177p 0 3168354171p 1
+ 3171803895p 0 3171878889p 1 3171953883p 0 3175403607p 1 3175478601p 0 3175553595p 1
+ 3176453523p 0 3177803415p 1 3179003319p 0 3179078313p 1 3179153307p 0 3182603031p 1
+ 3182678025p 0 3182753019p 1 3186202743p 0 3186277737p 1 3186352731p 0 3189802455p 1
+ 3189877449p 0 3189952443p 1 3193402167p 0 3193477161p 1 3193552155p 0 3197001879p 1
+ 3197076873p 0 3197151867p 1 3200601591p 0 3200676585p 1 3200751579p 0 3204201303p 1
+ 3204276297p 0 3204351291p 1 3207801015p 0 3207876009p 1 3207951003p 0 3211400727p 1
+ 3211475721p 0 3211550715p 1 3215000439p 0 3215075433p 1 3215150427p 0 3218600151p 1
+ 3218675145p 0 3218750139p 1 3222199863p 0 3222274857p 1 3222349851p 0 3225799575p 1
+ 3225874569p 0 3225949563p 1 3229399287p 0 3229474281p 1 3229549275p 0 3230449203p 1
+ 3231799095p 0 3232998999p 1 3233073993p 0 3233148987p 1 3236598711p 0 3236673705p 1
+ 3236748699p 0 3236823693p 1 3240198423p 0 3240273417p 1 3240348411p 0 3243798135p 1
+ 3243873129p 0 3243948123p 1 3247397847p 0 3247472841p 1 3247547835p 0 3250997559p 1
+ 3251072553p 0 3251147547p 1 3254597271p 0 3254672265p 1 3254747259p 0 3258196983p 1
+ 3258271977p 0 3258346971p 1 3261796695p 0 3261871689p 1 3261946683p 0 3265396407p 1
+ 3265471401p 0 3265546395p 1 3268996119p 0 3269071113p 1 3269146107p 0 3272595831p 1
+ 3272670825p 0 3272745819p 1 3276195543p 0 3276270537p 1 3276345531p 0 3279795255p 1
+ 3279870249p 0 3279945243p 1 3283394967p 0 3283469961p 1 3283544955p 0 3284444883p 1
+ 3285794775p 0 3286994679p 1 3287069673p 0 3287144667p 1 3290594391p 0 3290669385p 1
+ 3290744379p 0 3294194103p 1 3294269097p 0 3294344091p 1 3297793815p 0 3297868809p 1
+ 3297943803p 0 3301393527p 1 3301468521p 0 3301543515p 1 3304993239p 0 3305068233p 1
+ 3305143227p 0 3308592951p 1 3308667945p 0 3308742939p 1 3312192663p 0 3312267657p 1
+ 3312342651p 0 3315792375p 1 3315867369p 0 3315942363p 1 3319392087p 0 3319467081p 1
+ 3319542075p 0 3322991799p 1 3323066793p 0 3323141787p 1 3326591511p 0 3326666505p 1
+ 3326741499p 0 3330191223p 1 3330266217p 0 3330341211p 1 3333790935p 0 3333865929p 1
+ 3333940923p 0 3337390647p 1 3337465641p 0 3337540635p 1 3338440563p 0 3339790455p 1
+ 3340990359p 0 3341065353p 1 3341140347p 0 3344590071p 1 3344665065p 0 3344740059p 1
+ 3344815053p 0 3348189783p 1 3348264777p 0 3348339771p 1 3351789495p 0 3351864489p 1
+ 3351939483p 0 3355389207p 1 3355464201p 0 3355539195p 1 3358988919p 0 3359063913p 1
+ 3359138907p 0 3362588631p 1 3362663625p 0 3362738619p 1 3366188343p 0 3366263337p 1
+ 3366338331p 0 3369788055p 1 3369863049p 0 3369938043p 1 3373387767p 0 3373462761p 1
+ 3373537755p 0 3376987479p 1 3377062473p 0 3377137467p 1 3380587191p 0 3380662185p 1
+ 3380737179p 0 3384186903p 1 3384261897p 0 3384336891p 1 3387786615p 0 3387861609p 1
+ 3387936603p 0 3391386327p 1 3391461321p 0 3391536315p 1 3392436243p 0 3393786135p 1
+ 3394986039p 0 3395061033p 1 3395136027p 0 3398585751p 1 3398660745p 0 3398735739p 1
+ 3402185463p 0 3402260457p 1 3402335451p 0 3405785175p 1 3405860169p 0 3405935163p 1
+ 3409384887p 0 3409459881p 1 3409534875p 0 3412984599p 1 3413059593p 0 3413134587p 1
+ 3416584311p 0 3416659305p 1 3416734299p 0 3420184023p 1 3420259017p 0 3420334011p 1
+ 3423783735p 0 3423858729p 1 3423933723p 0 3427383447p 1 3427458441p 0 3427533435p 1
+ 3430983159p 0 3431058153p 1 3431133147p 0 3434582871p 1 3434657865p 0 3434732859p 1
+ 3438182583p 0 3438257577p 1 3438332571p 0 3441782295p 1 3441857289p 0 3441932283p 1
+ 3445382007p 0 3445457001p 1 3445531995p 0 3446431923p 1 3447781815p 0 3448981719p 1
+ 3449056713p 0 3449131707p 1 3452581431p 0 3452656425p 1 3452731419p 0 3452806413p 1
+ 3456181143p 0 3456256137p 1 3456331131p 0 3459780855p 1 3459855849p 0 3459930843p 1
+ 3463380567p 0 3463455561p 1 3463530555p 0 3466980279p 1 3467055273p 0 3467130267p 1
+ 3470579991p 0 3470654985p 1 3470729979p 0 3474179703p 1 3474254697p 0 3474329691p 1
+ 3477779415p 0 3477854409p 1 3477929403p 0 3481379127p 1 3481454121p 0 3481529115p 1
+ 3484978839p 0 3485053833p 1 3485128827p 0 3488578551p 1 3488653545p 0 3488728539p 1
+ 3492178263p 0 3492253257p 1 3492328251p 0 3495777975p 1 3495852969p 0 3495927963p 1
+ 3499377687p 0 3499452681p 1 3499527675p 0 3500427603p 1 3501777495p 0 3502977399p 1
+ 3503052393p 0 3503127387p 1 3506577111p 0 3506652105p 1 3506727099p 0 3510176823p 1
+ 3510251817p 0 3510326811p 1 3513776535p 0 3513851529p 1 3513926523p 0 3517376247p 1
+ 3517451241p 0 3517526235p 1 3520975959p 0 3521050953p 1 3521125947p 0 3524575671p 1
+ 3524650665p 0 3524725659p 1 3528175383p 0 3528250377p 1 3528325371p 0 3531775095p 1
+ 3531850089p 0 3531925083p 1 3535374807p 0 3535449801p 1 3535524795p 0 3538974519p 1
+ 3539049513p 0 3539124507p 1 3542574231p 0 3542649225p 1 3542724219p 0 3546173943p 1
+ 3546248937p 0 3546323931p 1 3549773655p 0 3549848649p 1 3549923643p 0 3553373367p 1
+ 3553448361p 0 3553523355p 1 3554423283p 0 3555773175p 1 3556973079p 0 3557048073p 1
+ 3557123067p 0 3560572791p 1 3560647785p 0 3560722779p 1 3560797773p 0 3564172503p 1
+ 3564247497p 0 3564322491p 1 3567772215p 0 3567847209p 1 3567922203p 0 3571371927p 1
+ 3571446921p 0 3571521915p 1 3574971639p 0 3575046633p 1 3575121627p 0 3578571351p 1
+ 3578646345p 0 3578721339p 1 3582171063p 0 3582246057p 1 3582321051p 0 3585770775p 1
+ 3585845769p 0 3585920763p 1 3589370487p 0 3589445481p 1 3589520475p 0 3592970199p 1
+ 3593045193p 0 3593120187p 1 3596569911p 0 3596644905p 1 3596719899p 0 3600169623p 1
+ 3600244617p 0 3600319611p 1 3603769335p 0 3603844329p 1 3603919323p 0 3607369047p 1
+ 3607444041p 0 3607519035p 1 3608418963p 0 3609768855p 1 3610968759p 0 3611043753p 1
+ 3611118747p 0 3614568471p 1 3614643465p 0 3614718459p 1 3618168183p 0 3618243177p 1
+ 3618318171p 0 3621767895p 1 3621842889p 0 3621917883p 1 3625367607p 0 3625442601p 1
+ 3625517595p 0 3628967319p 1 3629042313p 0 3629117307p 1 3632567031p 0 3632642025p 1
+ 3632717019p 0 3636166743p 1 3636241737p 0 3636316731p 1 3639766455p 0 3639841449p 1
+ 3639916443p 0 3643366167p 1 3643441161p 0 3643516155p 1 3646965879p 0 3647040873p 1
+ 3647115867p 0 3650565591p 1 3650640585p 0 3650715579p 1 3654165303p 0 3654240297p 1
+ 3654315291p 0 3657765015p 1 3657840009p 0 3657915003p 1 3661364727p 0 3661439721p 1
+ 3661514715p 0 3662414643p 1 3663764535p 0 3664964439p 1 3665039433p 0 3665114427p 1
+ 3668564151p 0 3668639145p 1 3668714139p 0 3668789133p 1 3672163863p 0 3672238857p 1
+ 3672313851p 0 3675763575p 1 3675838569p 0 3675913563p 1 3679363287p 0 3679438281p 1
+ 3679513275p 0 3682962999p 1 3683037993p 0 3683112987p 1 3686562711p 0 3686637705p 1
+ 3686712699p 0 3690162423p 1 3690237417p 0 3690312411p 1 3693762135p 0 3693837129p 1
+ 3693912123p 0 3697361847p 1 3697436841p 0 3697511835p 1 3700961559p 0 3701036553p 1
+ 3701111547p 0 3704561271p 1 3704636265p 0 3704711259p 1 3708160983p 0 3708235977p 1
+ 3708310971p 0 3711760695p 1 3711835689p 0 3711910683p 1 3715360407p 0 3715435401p 1
+ 3715510395p 0 3716410323p 1 3717760215p 0 3718960119p 1 3719035113p 0 3719110107p 1
+ 3722559831p 0 3722634825p 1 3722709819p 0 3726159543p 1 3726234537p 0 3726309531p 1
+ 3729759255p 0 3729834249p 1 3729909243p 0 3733358967p 1 3733433961p 0 3733508955p 1
+ 3736958679p 0 3737033673p 1 3737108667p 0 3740558391p 1 3740633385p 0 3740708379p 1
+ 3744158103p 0 3744233097p 1 3744308091p 0 3747757815p 1 3747832809p 0 3747907803p 1
+ 3751357527p 0 3751432521p 1 3751507515p 0 3754957239p 1 3755032233p 0 3755107227p 1
+ 3758556951p 0 3758631945p 1 3758706939p 0 3762156663p 1 3762231657p 0 3762306651p 1
+ 3765756375p 0 3765831369p 1 3765906363p 0 3769356087p 1 3769431081p 0 3769506075p 1
+ 3770406003p 0 3771755895p 1 3772955799p 0 3773030793p 1 3773105787p 0 3776555511p 1
+ 3776630505p 0 3776705499p 1 3776780493p 0 3780155223p 1 3780230217p 0 3780305211p 1
+ 3783754935p 0
+ )
Revents  events 0 1meg
