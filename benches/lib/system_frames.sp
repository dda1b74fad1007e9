* Written by scripts/tar_frames.py --reset 15u --output benches/lib/system_frames.sp 62u:0x0001 102u:0x0003 142u:0x0005 182u:0x0009 222u:0x0011 262u:0x0003:15 302u:0x0000 342u:0x0f00 362u:0x0000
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
+ 343601000p 0 343650000p 0 343651000p {vccd} 343700000p {vccd} 343701000p 0 362050000p 0 362051000p {vccd} 362100000p {vccd}
+ 362101000p 0 362150000p 0 362151000p {vccd} 362200000p {vccd} 362201000p 0 362250000p 0 362251000p {vccd} 362300000p {vccd}
+ 362301000p 0 362350000p 0 362351000p {vccd} 362400000p {vccd} 362401000p 0 362450000p 0 362451000p {vccd} 362500000p {vccd}
+ 362501000p 0 362550000p 0 362551000p {vccd} 362600000p {vccd} 362601000p 0 362650000p 0 362651000p {vccd} 362700000p {vccd}
+ 362701000p 0 362750000p 0 362751000p {vccd} 362800000p {vccd} 362801000p 0 362850000p 0 362851000p {vccd} 362900000p {vccd}
+ 362901000p 0 362950000p 0 362951000p {vccd} 363000000p {vccd} 363001000p 0 363050000p 0 363051000p {vccd} 363100000p {vccd}
+ 363101000p 0 363150000p 0 363151000p {vccd} 363200000p {vccd} 363201000p 0 363250000p 0 363251000p {vccd} 363300000p {vccd}
+ 363301000p 0 363350000p 0 363351000p {vccd} 363400000p {vccd} 363401000p 0 363450000p 0 363451000p {vccd} 363500000p {vccd}
+ 363501000p 0 363550000p 0 363551000p {vccd} 363600000p {vccd} 363601000p 0 363650000p 0 363651000p {vccd} 363700000p {vccd}
+ 363701000p 0)
rsclk sclk_drive sclk 1k
vsdi sdi_drive 0 pwl(
+ 0p 0 63500000p 0 63501000p {vccd} 63600000p {vccd} 63601000p 0 103400000p 0 103401000p {vccd} 103600000p {vccd}
+ 103601000p 0 143300000p 0 143301000p {vccd} 143400000p {vccd} 143401000p 0 143500000p 0 143501000p {vccd} 143600000p {vccd}
+ 143601000p 0 183200000p 0 183201000p {vccd} 183300000p {vccd} 183301000p 0 183500000p 0 183501000p {vccd} 183600000p {vccd}
+ 183601000p 0 223100000p 0 223101000p {vccd} 223200000p {vccd} 223201000p 0 223500000p 0 223501000p {vccd} 223600000p {vccd}
+ 223601000p 0 263300000p 0 263301000p {vccd} 263500000p {vccd} 263501000p 0 342400000p 0 342401000p {vccd} 342800000p {vccd}
+ 342801000p 0)
rsdi sdi_drive sdi 1k
vsen sen_drive 0 pwl(
+ 0p 0 62000000p 0 62001000p {vccd} 63600000p {vccd} 63601000p 0 102000000p 0 102001000p {vccd} 103600000p {vccd}
+ 103601000p 0 142000000p 0 142001000p {vccd} 143600000p {vccd} 143601000p 0 182000000p 0 182001000p {vccd} 183600000p {vccd}
+ 183601000p 0 222000000p 0 222001000p {vccd} 223600000p {vccd} 223601000p 0 262000000p 0 262001000p {vccd} 263500000p {vccd}
+ 263501000p 0 302000000p 0 302001000p {vccd} 303600000p {vccd} 303601000p 0 342000000p 0 342001000p {vccd} 343600000p {vccd}
+ 343601000p 0 362000000p 0 362001000p {vccd} 363600000p {vccd} 363601000p 0)
rsen sen_drive sen 1k
vrst_n rst_n_drive 0 pwl(
+ 0p 0 15000000p 0 15001000p {vccd})
rrst_n rst_n_drive rst_n 1k
.param tar_frames_end=363800000p
