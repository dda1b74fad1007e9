* Written by scripts/tar_frames.py --reset 15u --output benches/lib/system_frames.sp 62u:0x0001 102u:0x0003 142u:0x0005 182u:0x0009 222u:0x0011 262u:0x0003:15 302u:0x0000 342u:0x0f00 382u:0x0000 422u:0x1000 462u:0x0000 502u:0x1f00 542u:0x0000 582u:0x60e0 597u:0x0000 612u:0x8000 627u:0x0000 642u:0xa040 657u:0x0000
vsclk sclk_drive 0 pwl(
+ 0p 0 62050000p 0 62051000p {vccd} 62100000p {vccd} 62101000p 0 62150000p 0 62151000p {vccd} 62200000p {vccd}
+ 62201000p 0 62250000p 0 62251000p {vccd} 62300000p {vccd} 62301000p 0 62350000p 0 62351000p {vccd} 62400000p {vccd}
+ 62401000p 0 62450000p 0 62451000p {vccd} 62500000p {vccd} 62501000p 0 62550000p 0 62551000p {vccd} 62600000p {vccd}
+ 62601000p 0 62650000p 0 62651000p {vccd} 62700000p {vccd} 62701000p 0 62750000p 0 62751000p {vccd} 62800000p {vccd}
+ 62801000p 0 62850000p 0 62851000p {vccd} 62900000p {vccd} 62901000p 0 62950000p 0 62951000p {vccd} 63000000p {vccd}
+ 63001000p 0 63050000p 0 63051000p {vccd} 63100000p {vccd} 63101000p 0 63150000p 0 63151000p {vccd} 63200000p {vccd}
+ 63201000p 0 63250000p 0 63251000p {vccd} 63300000p {vccd} 63301000p 0 63350000p 0 63351000p {vccd} 63400000p {vccd}
+ 63401000p 0 63450000p 0 63451000p {vccd} 63500000p {vccd} 63501000p 0 63550000p 0 63551000p {vccd} 63600000p {vccd}
+ 63601000p 0 63650000p 0 63651000p {vccd} 63700000p {vccd} 63701000p 0 102050000p 0 102051000p {vccd} 102100000p {vccd}
+ 102101000p 0 102150000p 0 102151000p {vccd} 102200000p {vccd} 102201000p 0 102250000p 0 102251000p {vccd} 102300000p {vccd}
+ 102301000p 0 102350000p 0 102351000p {vccd} 102400000p {vccd} 102401000p 0 102450000p 0 102451000p {vccd} 102500000p {vccd}
+ 102501000p 0 102550000p 0 102551000p {vccd} 102600000p {vccd} 102601000p 0 102650000p 0 102651000p {vccd} 102700000p {vccd}
+ 102701000p 0 102750000p 0 102751000p {vccd} 102800000p {vccd} 102801000p 0 102850000p 0 102851000p {vccd} 102900000p {vccd}
+ 102901000p 0 102950000p 0 102951000p {vccd} 103000000p {vccd} 103001000p 0 103050000p 0 103051000p {vccd} 103100000p {vccd}
+ 103101000p 0 103150000p 0 103151000p {vccd} 103200000p {vccd} 103201000p 0 103250000p 0 103251000p {vccd} 103300000p {vccd}
+ 103301000p 0 103350000p 0 103351000p {vccd} 103400000p {vccd} 103401000p 0 103450000p 0 103451000p {vccd} 103500000p {vccd}
+ 103501000p 0 103550000p 0 103551000p {vccd} 103600000p {vccd} 103601000p 0 103650000p 0 103651000p {vccd} 103700000p {vccd}
+ 103701000p 0 142050000p 0 142051000p {vccd} 142100000p {vccd} 142101000p 0 142150000p 0 142151000p {vccd} 142200000p {vccd}
+ 142201000p 0 142250000p 0 142251000p {vccd} 142300000p {vccd} 142301000p 0 142350000p 0 142351000p {vccd} 142400000p {vccd}
+ 142401000p 0 142450000p 0 142451000p {vccd} 142500000p {vccd} 142501000p 0 142550000p 0 142551000p {vccd} 142600000p {vccd}
+ 142601000p 0 142650000p 0 142651000p {vccd} 142700000p {vccd} 142701000p 0 142750000p 0 142751000p {vccd} 142800000p {vccd}
+ 142801000p 0 142850000p 0 142851000p {vccd} 142900000p {vccd} 142901000p 0 142950000p 0 142951000p {vccd} 143000000p {vccd}
+ 143001000p 0 143050000p 0 143051000p {vccd} 143100000p {vccd} 143101000p 0 143150000p 0 143151000p {vccd} 143200000p {vccd}
+ 143201000p 0 143250000p 0 143251000p {vccd} 143300000p {vccd} 143301000p 0 143350000p 0 143351000p {vccd} 143400000p {vccd}
+ 143401000p 0 143450000p 0 143451000p {vccd} 143500000p {vccd} 143501000p 0 143550000p 0 143551000p {vccd} 143600000p {vccd}
+ 143601000p 0 143650000p 0 143651000p {vccd} 143700000p {vccd} 143701000p 0 182050000p 0 182051000p {vccd} 182100000p {vccd}
+ 182101000p 0 182150000p 0 182151000p {vccd} 182200000p {vccd} 182201000p 0 182250000p 0 182251000p {vccd} 182300000p {vccd}
+ 182301000p 0 182350000p 0 182351000p {vccd} 182400000p {vccd} 182401000p 0 182450000p 0 182451000p {vccd} 182500000p {vccd}
+ 182501000p 0 182550000p 0 182551000p {vccd} 182600000p {vccd} 182601000p 0 182650000p 0 182651000p {vccd} 182700000p {vccd}
+ 182701000p 0 182750000p 0 182751000p {vccd} 182800000p {vccd} 182801000p 0 182850000p 0 182851000p {vccd} 182900000p {vccd}
+ 182901000p 0 182950000p 0 182951000p {vccd} 183000000p {vccd} 183001000p 0 183050000p 0 183051000p {vccd} 183100000p {vccd}
+ 183101000p 0 183150000p 0 183151000p {vccd} 183200000p {vccd} 183201000p 0 183250000p 0 183251000p {vccd} 183300000p {vccd}
+ 183301000p 0 183350000p 0 183351000p {vccd} 183400000p {vccd} 183401000p 0 183450000p 0 183451000p {vccd} 183500000p {vccd}
+ 183501000p 0 183550000p 0 183551000p {vccd} 183600000p {vccd} 183601000p 0 183650000p 0 183651000p {vccd} 183700000p {vccd}
+ 183701000p 0 222050000p 0 222051000p {vccd} 222100000p {vccd} 222101000p 0 222150000p 0 222151000p {vccd} 222200000p {vccd}
+ 222201000p 0 222250000p 0 222251000p {vccd} 222300000p {vccd} 222301000p 0 222350000p 0 222351000p {vccd} 222400000p {vccd}
+ 222401000p 0 222450000p 0 222451000p {vccd} 222500000p {vccd} 222501000p 0 222550000p 0 222551000p {vccd} 222600000p {vccd}
+ 222601000p 0 222650000p 0 222651000p {vccd} 222700000p {vccd} 222701000p 0 222750000p 0 222751000p {vccd} 222800000p {vccd}
+ 222801000p 0 222850000p 0 222851000p {vccd} 222900000p {vccd} 222901000p 0 222950000p 0 222951000p {vccd} 223000000p {vccd}
+ 223001000p 0 223050000p 0 223051000p {vccd} 223100000p {vccd} 223101000p 0 223150000p 0 223151000p {vccd} 223200000p {vccd}
+ 223201000p 0 223250000p 0 223251000p {vccd} 223300000p {vccd} 223301000p 0 223350000p 0 223351000p {vccd} 223400000p {vccd}
+ 223401000p 0 223450000p 0 223451000p {vccd} 223500000p {vccd} 223501000p 0 223550000p 0 223551000p {vccd} 223600000p {vccd}
+ 223601000p 0 223650000p 0 223651000p {vccd} 223700000p {vccd} 223701000p 0 262050000p 0 262051000p {vccd} 262100000p {vccd}
+ 262101000p 0 262150000p 0 262151000p {vccd} 262200000p {vccd} 262201000p 0 262250000p 0 262251000p {vccd} 262300000p {vccd}
+ 262301000p 0 262350000p 0 262351000p {vccd} 262400000p {vccd} 262401000p 0 262450000p 0 262451000p {vccd} 262500000p {vccd}
+ 262501000p 0 262550000p 0 262551000p {vccd} 262600000p {vccd} 262601000p 0 262650000p 0 262651000p {vccd} 262700000p {vccd}
+ 262701000p 0 262750000p 0 262751000p {vccd} 262800000p {vccd} 262801000p 0 262850000p 0 262851000p {vccd} 262900000p {vccd}
+ 262901000p 0 262950000p 0 262951000p {vccd} 263000000p {vccd} 263001000p 0 263050000p 0 263051000p {vccd} 263100000p {vccd}
+ 263101000p 0 263150000p 0 263151000p {vccd} 263200000p {vccd} 263201000p 0 263250000p 0 263251000p {vccd} 263300000p {vccd}
+ 263301000p 0 263350000p 0 263351000p {vccd} 263400000p {vccd} 263401000p 0 263450000p 0 263451000p {vccd} 263500000p {vccd}
+ 263501000p 0 263550000p 0 263551000p {vccd} 263600000p {vccd} 263601000p 0 302050000p 0 302051000p {vccd} 302100000p {vccd}
+ 302101000p 0 302150000p 0 302151000p {vccd} 302200000p {vccd} 302201000p 0 302250000p 0 302251000p {vccd} 302300000p {vccd}
+ 302301000p 0 302350000p 0 302351000p {vccd} 302400000p {vccd} 302401000p 0 302450000p 0 302451000p {vccd} 302500000p {vccd}
+ 302501000p 0 302550000p 0 302551000p {vccd} 302600000p {vccd} 302601000p 0 302650000p 0 302651000p {vccd} 302700000p {vccd}
+ 302701000p 0 302750000p 0 302751000p {vccd} 302800000p {vccd} 302801000p 0 302850000p 0 302851000p {vccd} 302900000p {vccd}
+ 302901000p 0 302950000p 0 302951000p {vccd} 303000000p {vccd} 303001000p 0 303050000p 0 303051000p {vccd} 303100000p {vccd}
+ 303101000p 0 303150000p 0 303151000p {vccd} 303200000p {vccd} 303201000p 0 303250000p 0 303251000p {vccd} 303300000p {vccd}
+ 303301000p 0 303350000p 0 303351000p {vccd} 303400000p {vccd} 303401000p 0 303450000p 0 303451000p {vccd} 303500000p {vccd}
+ 303501000p 0 303550000p 0 303551000p {vccd} 303600000p {vccd} 303601000p 0 303650000p 0 303651000p {vccd} 303700000p {vccd}
+ 303701000p 0 342050000p 0 342051000p {vccd} 342100000p {vccd} 342101000p 0 342150000p 0 342151000p {vccd} 342200000p {vccd}
+ 342201000p 0 342250000p 0 342251000p {vccd} 342300000p {vccd} 342301000p 0 342350000p 0 342351000p {vccd} 342400000p {vccd}
+ 342401000p 0 342450000p 0 342451000p {vccd} 342500000p {vccd} 342501000p 0 342550000p 0 342551000p {vccd} 342600000p {vccd}
+ 342601000p 0 342650000p 0 342651000p {vccd} 342700000p {vccd} 342701000p 0 342750000p 0 342751000p {vccd} 342800000p {vccd}
+ 342801000p 0 342850000p 0 342851000p {vccd} 342900000p {vccd} 342901000p 0 342950000p 0 342951000p {vccd} 343000000p {vccd}
+ 343001000p 0 343050000p 0 343051000p {vccd} 343100000p {vccd} 343101000p 0 343150000p 0 343151000p {vccd} 343200000p {vccd}
+ 343201000p 0 343250000p 0 343251000p {vccd} 343300000p {vccd} 343301000p 0 343350000p 0 343351000p {vccd} 343400000p {vccd}
+ 343401000p 0 343450000p 0 343451000p {vccd} 343500000p {vccd} 343501000p 0 343550000p 0 343551000p {vccd} 343600000p {vccd}
+ 343601000p 0 343650000p 0 343651000p {vccd} 343700000p {vccd} 343701000p 0 382050000p 0 382051000p {vccd} 382100000p {vccd}
+ 382101000p 0 382150000p 0 382151000p {vccd} 382200000p {vccd} 382201000p 0 382250000p 0 382251000p {vccd} 382300000p {vccd}
+ 382301000p 0 382350000p 0 382351000p {vccd} 382400000p {vccd} 382401000p 0 382450000p 0 382451000p {vccd} 382500000p {vccd}
+ 382501000p 0 382550000p 0 382551000p {vccd} 382600000p {vccd} 382601000p 0 382650000p 0 382651000p {vccd} 382700000p {vccd}
+ 382701000p 0 382750000p 0 382751000p {vccd} 382800000p {vccd} 382801000p 0 382850000p 0 382851000p {vccd} 382900000p {vccd}
+ 382901000p 0 382950000p 0 382951000p {vccd} 383000000p {vccd} 383001000p 0 383050000p 0 383051000p {vccd} 383100000p {vccd}
+ 383101000p 0 383150000p 0 383151000p {vccd} 383200000p {vccd} 383201000p 0 383250000p 0 383251000p {vccd} 383300000p {vccd}
+ 383301000p 0 383350000p 0 383351000p {vccd} 383400000p {vccd} 383401000p 0 383450000p 0 383451000p {vccd} 383500000p {vccd}
+ 383501000p 0 383550000p 0 383551000p {vccd} 383600000p {vccd} 383601000p 0 383650000p 0 383651000p {vccd} 383700000p {vccd}
+ 383701000p 0 422050000p 0 422051000p {vccd} 422100000p {vccd} 422101000p 0 422150000p 0 422151000p {vccd} 422200000p {vccd}
+ 422201000p 0 422250000p 0 422251000p {vccd} 422300000p {vccd} 422301000p 0 422350000p 0 422351000p {vccd} 422400000p {vccd}
+ 422401000p 0 422450000p 0 422451000p {vccd} 422500000p {vccd} 422501000p 0 422550000p 0 422551000p {vccd} 422600000p {vccd}
+ 422601000p 0 422650000p 0 422651000p {vccd} 422700000p {vccd} 422701000p 0 422750000p 0 422751000p {vccd} 422800000p {vccd}
+ 422801000p 0 422850000p 0 422851000p {vccd} 422900000p {vccd} 422901000p 0 422950000p 0 422951000p {vccd} 423000000p {vccd}
+ 423001000p 0 423050000p 0 423051000p {vccd} 423100000p {vccd} 423101000p 0 423150000p 0 423151000p {vccd} 423200000p {vccd}
+ 423201000p 0 423250000p 0 423251000p {vccd} 423300000p {vccd} 423301000p 0 423350000p 0 423351000p {vccd} 423400000p {vccd}
+ 423401000p 0 423450000p 0 423451000p {vccd} 423500000p {vccd} 423501000p 0 423550000p 0 423551000p {vccd} 423600000p {vccd}
+ 423601000p 0 423650000p 0 423651000p {vccd} 423700000p {vccd} 423701000p 0 462050000p 0 462051000p {vccd} 462100000p {vccd}
+ 462101000p 0 462150000p 0 462151000p {vccd} 462200000p {vccd} 462201000p 0 462250000p 0 462251000p {vccd} 462300000p {vccd}
+ 462301000p 0 462350000p 0 462351000p {vccd} 462400000p {vccd} 462401000p 0 462450000p 0 462451000p {vccd} 462500000p {vccd}
+ 462501000p 0 462550000p 0 462551000p {vccd} 462600000p {vccd} 462601000p 0 462650000p 0 462651000p {vccd} 462700000p {vccd}
+ 462701000p 0 462750000p 0 462751000p {vccd} 462800000p {vccd} 462801000p 0 462850000p 0 462851000p {vccd} 462900000p {vccd}
+ 462901000p 0 462950000p 0 462951000p {vccd} 463000000p {vccd} 463001000p 0 463050000p 0 463051000p {vccd} 463100000p {vccd}
+ 463101000p 0 463150000p 0 463151000p {vccd} 463200000p {vccd} 463201000p 0 463250000p 0 463251000p {vccd} 463300000p {vccd}
+ 463301000p 0 463350000p 0 463351000p {vccd} 463400000p {vccd} 463401000p 0 463450000p 0 463451000p {vccd} 463500000p {vccd}
+ 463501000p 0 463550000p 0 463551000p {vccd} 463600000p {vccd} 463601000p 0 463650000p 0 463651000p {vccd} 463700000p {vccd}
+ 463701000p 0 502050000p 0 502051000p {vccd} 502100000p {vccd} 502101000p 0 502150000p 0 502151000p {vccd} 502200000p {vccd}
+ 502201000p 0 502250000p 0 502251000p {vccd} 502300000p {vccd} 502301000p 0 502350000p 0 502351000p {vccd} 502400000p {vccd}
+ 502401000p 0 502450000p 0 502451000p {vccd} 502500000p {vccd} 502501000p 0 502550000p 0 502551000p {vccd} 502600000p {vccd}
+ 502601000p 0 502650000p 0 502651000p {vccd} 502700000p {vccd} 502701000p 0 502750000p 0 502751000p {vccd} 502800000p {vccd}
+ 502801000p 0 502850000p 0 502851000p {vccd} 502900000p {vccd} 502901000p 0 502950000p 0 502951000p {vccd} 503000000p {vccd}
+ 503001000p 0 503050000p 0 503051000p {vccd} 503100000p {vccd} 503101000p 0 503150000p 0 503151000p {vccd} 503200000p {vccd}
+ 503201000p 0 503250000p 0 503251000p {vccd} 503300000p {vccd} 503301000p 0 503350000p 0 503351000p {vccd} 503400000p {vccd}
+ 503401000p 0 503450000p 0 503451000p {vccd} 503500000p {vccd} 503501000p 0 503550000p 0 503551000p {vccd} 503600000p {vccd}
+ 503601000p 0 503650000p 0 503651000p {vccd} 503700000p {vccd} 503701000p 0 542050000p 0 542051000p {vccd} 542100000p {vccd}
+ 542101000p 0 542150000p 0 542151000p {vccd} 542200000p {vccd} 542201000p 0 542250000p 0 542251000p {vccd} 542300000p {vccd}
+ 542301000p 0 542350000p 0 542351000p {vccd} 542400000p {vccd} 542401000p 0 542450000p 0 542451000p {vccd} 542500000p {vccd}
+ 542501000p 0 542550000p 0 542551000p {vccd} 542600000p {vccd} 542601000p 0 542650000p 0 542651000p {vccd} 542700000p {vccd}
+ 542701000p 0 542750000p 0 542751000p {vccd} 542800000p {vccd} 542801000p 0 542850000p 0 542851000p {vccd} 542900000p {vccd}
+ 542901000p 0 542950000p 0 542951000p {vccd} 543000000p {vccd} 543001000p 0 543050000p 0 543051000p {vccd} 543100000p {vccd}
+ 543101000p 0 543150000p 0 543151000p {vccd} 543200000p {vccd} 543201000p 0 543250000p 0 543251000p {vccd} 543300000p {vccd}
+ 543301000p 0 543350000p 0 543351000p {vccd} 543400000p {vccd} 543401000p 0 543450000p 0 543451000p {vccd} 543500000p {vccd}
+ 543501000p 0 543550000p 0 543551000p {vccd} 543600000p {vccd} 543601000p 0 543650000p 0 543651000p {vccd} 543700000p {vccd}
+ 543701000p 0 582050000p 0 582051000p {vccd} 582100000p {vccd} 582101000p 0 582150000p 0 582151000p {vccd} 582200000p {vccd}
+ 582201000p 0 582250000p 0 582251000p {vccd} 582300000p {vccd} 582301000p 0 582350000p 0 582351000p {vccd} 582400000p {vccd}
+ 582401000p 0 582450000p 0 582451000p {vccd} 582500000p {vccd} 582501000p 0 582550000p 0 582551000p {vccd} 582600000p {vccd}
+ 582601000p 0 582650000p 0 582651000p {vccd} 582700000p {vccd} 582701000p 0 582750000p 0 582751000p {vccd} 582800000p {vccd}
+ 582801000p 0 582850000p 0 582851000p {vccd} 582900000p {vccd} 582901000p 0 582950000p 0 582951000p {vccd} 583000000p {vccd}
+ 583001000p 0 583050000p 0 583051000p {vccd} 583100000p {vccd} 583101000p 0 583150000p 0 583151000p {vccd} 583200000p {vccd}
+ 583201000p 0 583250000p 0 583251000p {vccd} 583300000p {vccd} 583301000p 0 583350000p 0 583351000p {vccd} 583400000p {vccd}
+ 583401000p 0 583450000p 0 583451000p {vccd} 583500000p {vccd} 583501000p 0 583550000p 0 583551000p {vccd} 583600000p {vccd}
+ 583601000p 0 583650000p 0 583651000p {vccd} 583700000p {vccd} 583701000p 0 597050000p 0 597051000p {vccd} 597100000p {vccd}
+ 597101000p 0 597150000p 0 597151000p {vccd} 597200000p {vccd} 597201000p 0 597250000p 0 597251000p {vccd} 597300000p {vccd}
+ 597301000p 0 597350000p 0 597351000p {vccd} 597400000p {vccd} 597401000p 0 597450000p 0 597451000p {vccd} 597500000p {vccd}
+ 597501000p 0 597550000p 0 597551000p {vccd} 597600000p {vccd} 597601000p 0 597650000p 0 597651000p {vccd} 597700000p {vccd}
+ 597701000p 0 597750000p 0 597751000p {vccd} 597800000p {vccd} 597801000p 0 597850000p 0 597851000p {vccd} 597900000p {vccd}
+ 597901000p 0 597950000p 0 597951000p {vccd} 598000000p {vccd} 598001000p 0 598050000p 0 598051000p {vccd} 598100000p {vccd}
+ 598101000p 0 598150000p 0 598151000p {vccd} 598200000p {vccd} 598201000p 0 598250000p 0 598251000p {vccd} 598300000p {vccd}
+ 598301000p 0 598350000p 0 598351000p {vccd} 598400000p {vccd} 598401000p 0 598450000p 0 598451000p {vccd} 598500000p {vccd}
+ 598501000p 0 598550000p 0 598551000p {vccd} 598600000p {vccd} 598601000p 0 598650000p 0 598651000p {vccd} 598700000p {vccd}
+ 598701000p 0 612050000p 0 612051000p {vccd} 612100000p {vccd} 612101000p 0 612150000p 0 612151000p {vccd} 612200000p {vccd}
+ 612201000p 0 612250000p 0 612251000p {vccd} 612300000p {vccd} 612301000p 0 612350000p 0 612351000p {vccd} 612400000p {vccd}
+ 612401000p 0 612450000p 0 612451000p {vccd} 612500000p {vccd} 612501000p 0 612550000p 0 612551000p {vccd} 612600000p {vccd}
+ 612601000p 0 612650000p 0 612651000p {vccd} 612700000p {vccd} 612701000p 0 612750000p 0 612751000p {vccd} 612800000p {vccd}
+ 612801000p 0 612850000p 0 612851000p {vccd} 612900000p {vccd} 612901000p 0 612950000p 0 612951000p {vccd} 613000000p {vccd}
+ 613001000p 0 613050000p 0 613051000p {vccd} 613100000p {vccd} 613101000p 0 613150000p 0 613151000p {vccd} 613200000p {vccd}
+ 613201000p 0 613250000p 0 613251000p {vccd} 613300000p {vccd} 613301000p 0 613350000p 0 613351000p {vccd} 613400000p {vccd}
+ 613401000p 0 613450000p 0 613451000p {vccd} 613500000p {vccd} 613501000p 0 613550000p 0 613551000p {vccd} 613600000p {vccd}
+ 613601000p 0 613650000p 0 613651000p {vccd} 613700000p {vccd} 613701000p 0 627050000p 0 627051000p {vccd} 627100000p {vccd}
+ 627101000p 0 627150000p 0 627151000p {vccd} 627200000p {vccd} 627201000p 0 627250000p 0 627251000p {vccd} 627300000p {vccd}
+ 627301000p 0 627350000p 0 627351000p {vccd} 627400000p {vccd} 627401000p 0 627450000p 0 627451000p {vccd} 627500000p {vccd}
+ 627501000p 0 627550000p 0 627551000p {vccd} 627600000p {vccd} 627601000p 0 627650000p 0 627651000p {vccd} 627700000p {vccd}
+ 627701000p 0 627750000p 0 627751000p {vccd} 627800000p {vccd} 627801000p 0 627850000p 0 627851000p {vccd} 627900000p {vccd}
+ 627901000p 0 627950000p 0 627951000p {vccd} 628000000p {vccd} 628001000p 0 628050000p 0 628051000p {vccd} 628100000p {vccd}
+ 628101000p 0 628150000p 0 628151000p {vccd} 628200000p {vccd} 628201000p 0 628250000p 0 628251000p {vccd} 628300000p {vccd}
+ 628301000p 0 628350000p 0 628351000p {vccd} 628400000p {vccd} 628401000p 0 628450000p 0 628451000p {vccd} 628500000p {vccd}
+ 628501000p 0 628550000p 0 628551000p {vccd} 628600000p {vccd} 628601000p 0 628650000p 0 628651000p {vccd} 628700000p {vccd}
+ 628701000p 0 642050000p 0 642051000p {vccd} 642100000p {vccd} 642101000p 0 642150000p 0 642151000p {vccd} 642200000p {vccd}
+ 642201000p 0 642250000p 0 642251000p {vccd} 642300000p {vccd} 642301000p 0 642350000p 0 642351000p {vccd} 642400000p {vccd}
+ 642401000p 0 642450000p 0 642451000p {vccd} 642500000p {vccd} 642501000p 0 642550000p 0 642551000p {vccd} 642600000p {vccd}
+ 642601000p 0 642650000p 0 642651000p {vccd} 642700000p {vccd} 642701000p 0 642750000p 0 642751000p {vccd} 642800000p {vccd}
+ 642801000p 0 642850000p 0 642851000p {vccd} 642900000p {vccd} 642901000p 0 642950000p 0 642951000p {vccd} 643000000p {vccd}
+ 643001000p 0 643050000p 0 643051000p {vccd} 643100000p {vccd} 643101000p 0 643150000p 0 643151000p {vccd} 643200000p {vccd}
+ 643201000p 0 643250000p 0 643251000p {vccd} 643300000p {vccd} 643301000p 0 643350000p 0 643351000p {vccd} 643400000p {vccd}
+ 643401000p 0 643450000p 0 643451000p {vccd} 643500000p {vccd} 643501000p 0 643550000p 0 643551000p {vccd} 643600000p {vccd}
+ 643601000p 0 643650000p 0 643651000p {vccd} 643700000p {vccd} 643701000p 0 657050000p 0 657051000p {vccd} 657100000p {vccd}
+ 657101000p 0 657150000p 0 657151000p {vccd} 657200000p {vccd} 657201000p 0 657250000p 0 657251000p {vccd} 657300000p {vccd}
+ 657301000p 0 657350000p 0 657351000p {vccd} 657400000p {vccd} 657401000p 0 657450000p 0 657451000p {vccd} 657500000p {vccd}
+ 657501000p 0 657550000p 0 657551000p {vccd} 657600000p {vccd} 657601000p 0 657650000p 0 657651000p {vccd} 657700000p {vccd}
+ 657701000p 0 657750000p 0 657751000p {vccd} 657800000p {vccd} 657801000p 0 657850000p 0 657851000p {vccd} 657900000p {vccd}
+ 657901000p 0 657950000p 0 657951000p {vccd} 658000000p {vccd} 658001000p 0 658050000p 0 658051000p {vccd} 658100000p {vccd}
+ 658101000p 0 658150000p 0 658151000p {vccd} 658200000p {vccd} 658201000p 0 658250000p 0 658251000p {vccd} 658300000p {vccd}
+ 658301000p 0 658350000p 0 658351000p {vccd} 658400000p {vccd} 658401000p 0 658450000p 0 658451000p {vccd} 658500000p {vccd}
+ 658501000p 0 658550000p 0 658551000p {vccd} 658600000p {vccd} 658601000p 0 658650000p 0 658651000p {vccd} 658700000p {vccd}
+ 658701000p 0)
rsclk sclk_drive sclk 1k
vsdi sdi_drive 0 pwl(
+ 0p 0 63500000p 0 63501000p {vccd} 63600000p {vccd} 63601000p 0 103400000p 0 103401000p {vccd} 103600000p {vccd}
+ 103601000p 0 143300000p 0 143301000p {vccd} 143400000p {vccd} 143401000p 0 143500000p 0 143501000p {vccd} 143600000p {vccd}
+ 143601000p 0 183200000p 0 183201000p {vccd} 183300000p {vccd} 183301000p 0 183500000p 0 183501000p {vccd} 183600000p {vccd}
+ 183601000p 0 223100000p 0 223101000p {vccd} 223200000p {vccd} 223201000p 0 223500000p 0 223501000p {vccd} 223600000p {vccd}
+ 223601000p 0 263300000p 0 263301000p {vccd} 263500000p {vccd} 263501000p 0 342400000p 0 342401000p {vccd} 342800000p {vccd}
+ 342801000p 0 422300000p 0 422301000p {vccd} 422400000p {vccd} 422401000p 0 502300000p 0 502301000p {vccd} 502800000p {vccd}
+ 502801000p 0 582100000p 0 582101000p {vccd} 582300000p {vccd} 582301000p 0 582800000p 0 582801000p {vccd} 583100000p {vccd}
+ 583101000p 0 612000000p 0 612001000p {vccd} 612100000p {vccd} 612101000p 0 642000000p 0 642001000p {vccd} 642100000p {vccd}
+ 642101000p 0 642200000p 0 642201000p {vccd} 642300000p {vccd} 642301000p 0 642900000p 0 642901000p {vccd} 643000000p {vccd}
+ 643001000p 0)
rsdi sdi_drive sdi 1k
vsen sen_drive 0 pwl(
+ 0p 0 62000000p 0 62001000p {vccd} 63600000p {vccd} 63601000p 0 102000000p 0 102001000p {vccd} 103600000p {vccd}
+ 103601000p 0 142000000p 0 142001000p {vccd} 143600000p {vccd} 143601000p 0 182000000p 0 182001000p {vccd} 183600000p {vccd}
+ 183601000p 0 222000000p 0 222001000p {vccd} 223600000p {vccd} 223601000p 0 262000000p 0 262001000p {vccd} 263500000p {vccd}
+ 263501000p 0 302000000p 0 302001000p {vccd} 303600000p {vccd} 303601000p 0 342000000p 0 342001000p {vccd} 343600000p {vccd}
+ 343601000p 0 382000000p 0 382001000p {vccd} 383600000p {vccd} 383601000p 0 422000000p 0 422001000p {vccd} 423600000p {vccd}
+ 423601000p 0 462000000p 0 462001000p {vccd} 463600000p {vccd} 463601000p 0 502000000p 0 502001000p {vccd} 503600000p {vccd}
+ 503601000p 0 542000000p 0 542001000p {vccd} 543600000p {vccd} 543601000p 0 582000000p 0 582001000p {vccd} 583600000p {vccd}
+ 583601000p 0 597000000p 0 597001000p {vccd} 598600000p {vccd} 598601000p 0 612000000p 0 612001000p {vccd} 613600000p {vccd}
+ 613601000p 0 627000000p 0 627001000p {vccd} 628600000p {vccd} 628601000p 0 642000000p 0 642001000p {vccd} 643600000p {vccd}
+ 643601000p 0 657000000p 0 657001000p {vccd} 658600000p {vccd} 658601000p 0)
rsen sen_drive sen 1k
vrst_n rst_n_drive 0 pwl(
+ 0p 0 15000000p 0 15001000p {vccd})
rrst_n rst_n_drive rst_n 1k
.param tar_frames_end=658800000p
