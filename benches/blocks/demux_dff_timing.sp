dff setup and hold at 8 GHz
* One capture every two clock cycles, each with its own data offset from the edge. Setup and hold
* are the smallest lead and lag at which the right value is captured with clock-to-Q within 10 %
* of its value at the longest offset.

vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
vdata data 0 pwl(
+ 0.0p 0 302.5p 0 317.5p {vdd} 552.5p {vdd}
+ 567.5p 0 803.5p 0 818.5p {vdd} 1053.5p {vdd}
+ 1068.5p 0 1304.5p 0 1319.5p {vdd} 1554.5p {vdd}
+ 1569.5p 0 1805.5p 0 1820.5p {vdd} 2055.5p {vdd}
+ 2070.5p 0 2306.5p 0 2321.5p {vdd} 2556.5p {vdd}
+ 2571.5p 0 2807.5p 0 2822.5p {vdd} 3057.5p {vdd}
+ 3072.5p 0 3308.5p 0 3323.5p {vdd} 3558.5p {vdd}
+ 3573.5p 0 3809.5p 0 3824.5p {vdd} 4059.5p {vdd}
+ 4074.5p 0 4310.5p 0 4325.5p {vdd} 4560.5p {vdd}
+ 4575.5p 0 4811.5p 0 4826.5p {vdd} 5061.5p {vdd}
+ 5076.5p 0 5312.5p 0 5327.5p {vdd} 5562.5p {vdd}
+ 5577.5p 0 5813.5p 0 5828.5p {vdd} 6063.5p {vdd}
+ 6078.5p 0 6314.5p 0 6329.5p {vdd} 6564.5p {vdd}
+ 6579.5p 0 6815.5p 0 6830.5p {vdd} 7065.5p {vdd}
+ 7080.5p 0 7316.5p 0 7331.5p {vdd} 7566.5p {vdd}
+ 7581.5p 0 7817.5p 0 7832.5p {vdd} 8067.5p {vdd}
+ 8082.5p 0 8318.5p 0 8333.5p {vdd} 8568.5p {vdd}
+ 8583.5p 0 8819.5p 0 8834.5p {vdd} 9069.5p {vdd}
+ 9084.5p 0 9320.5p 0 9335.5p {vdd} 9570.5p {vdd}
+ 9585.5p 0 9821.5p 0 9836.5p {vdd} 10071.5p {vdd}
+ 10086.5p 0 10322.5p 0 10337.5p {vdd} 10572.5p {vdd}
+ 10587.5p 0 10823.5p 0 10838.5p {vdd} 11073.5p {vdd}
+ 11088.5p 0 11324.5p 0 11339.5p {vdd} 11574.5p {vdd}
+ 11589.5p 0 11825.5p 0 11840.5p {vdd} 12075.5p {vdd}
+ 12090.5p 0 12326.5p 0 12341.5p {vdd} 12576.5p {vdd}
+ 12591.5p 0 12827.5p 0 12842.5p {vdd} 13077.5p {vdd}
+ 13092.5p 0 13328.5p 0 13343.5p {vdd} 13578.5p {vdd}
+ 13593.5p 0 13829.5p 0 13844.5p {vdd} 14079.5p {vdd}
+ 14094.5p 0 14330.5p 0 14345.5p {vdd} 14580.5p {vdd}
+ 14595.5p 0 14831.5p 0 14846.5p {vdd} 15081.5p {vdd}
+ 15096.5p 0 15332.5p 0 15347.5p {vdd} 15582.5p {vdd}
+ 15597.5p 0 15833.5p 0 15848.5p {vdd} 16083.5p {vdd}
+ 16098.5p 0 16334.5p 0 16349.5p {vdd} 16584.5p {vdd}
+ 16599.5p 0 16835.5p 0 16850.5p {vdd} 17085.5p {vdd}
+ 17100.5p 0 17336.5p 0 17351.5p {vdd} 17586.5p {vdd}
+ 17601.5p 0 17837.5p 0 17852.5p {vdd} 18087.5p {vdd}
+ 18102.5p 0 18338.5p 0 18353.5p {vdd} 18588.5p {vdd}
+ 18603.5p 0 18839.5p 0 18854.5p {vdd} 19089.5p {vdd}
+ 19104.5p 0 19340.5p 0 19355.5p {vdd} 19590.5p {vdd}
+ 19605.5p 0 19841.5p 0 19856.5p {vdd} 20091.5p {vdd}
+ 20106.5p 0 20342.5p 0 20357.5p {vdd} 20592.5p {vdd}
+ 20607.5p 0 20843.5p 0 20858.5p {vdd} 21093.5p {vdd}
+ 21108.5p 0 21344.5p 0 21359.5p {vdd} 21594.5p {vdd}
+ 21609.5p 0 21845.5p 0 21860.5p {vdd} 22095.5p {vdd}
+ 22110.5p 0 22346.5p 0 22361.5p {vdd} 22596.5p {vdd}
+ 22611.5p 0 22847.5p 0 22862.5p {vdd} 23097.5p {vdd}
+ 23112.5p 0 23348.5p 0 23363.5p {vdd} 23598.5p {vdd}
+ 23613.5p 0 23849.5p 0 23864.5p {vdd} 24099.5p {vdd}
+ 24114.5p 0 24350.5p 0 24365.5p {vdd} 24600.5p {vdd}
+ 24615.5p 0 24851.5p 0 24866.5p {vdd} 25101.5p {vdd}
+ 25116.5p 0 25352.5p 0 25367.5p {vdd} 25602.5p {vdd}
+ 25617.5p 0 25853.5p 0 25868.5p {vdd} 26103.5p {vdd}
+ 26118.5p 0 26354.5p 0 26369.5p {vdd} 26604.5p {vdd}
+ 26619.5p 0 26855.5p 0 26870.5p {vdd} 27105.5p {vdd}
+ 27120.5p 0 27356.5p 0 27371.5p {vdd} 27606.5p {vdd}
+ 27621.5p 0 27857.5p 0 27872.5p {vdd} 28107.5p {vdd}
+ 28122.5p 0 28358.5p 0 28373.5p {vdd} 28608.5p {vdd}
+ 28623.5p 0 28859.5p 0 28874.5p {vdd} 29109.5p {vdd}
+ 29124.5p 0 29360.5p 0 29375.5p {vdd} 29610.5p {vdd}
+ 29625.5p 0 29861.5p 0 29876.5p {vdd} 30111.5p {vdd}
+ 30126.5p 0 30362.5p 0 30377.5p {vdd} 30612.5p {vdd}
+ 30627.5p 0 31032.5p 0 31047.5p {vdd} 31132.5p {vdd}
+ 31147.5p 0 31282.5p 0 31297.5p {vdd} 31381.5p {vdd}
+ 31396.5p 0 31532.5p 0 31547.5p {vdd} 31630.5p {vdd}
+ 31645.5p 0 31782.5p 0 31797.5p {vdd} 31879.5p {vdd}
+ 31894.5p 0 32032.5p 0 32047.5p {vdd} 32128.5p {vdd}
+ 32143.5p 0 32282.5p 0 32297.5p {vdd} 32377.5p {vdd}
+ 32392.5p 0 32532.5p 0 32547.5p {vdd} 32626.5p {vdd}
+ 32641.5p 0 32782.5p 0 32797.5p {vdd} 32875.5p {vdd}
+ 32890.5p 0 33032.5p 0 33047.5p {vdd} 33124.5p {vdd}
+ 33139.5p 0 33282.5p 0 33297.5p {vdd} 33373.5p {vdd}
+ 33388.5p 0 33532.5p 0 33547.5p {vdd} 33622.5p {vdd}
+ 33637.5p 0 33782.5p 0 33797.5p {vdd} 33871.5p {vdd}
+ 33886.5p 0 34032.5p 0 34047.5p {vdd} 34120.5p {vdd}
+ 34135.5p 0 34282.5p 0 34297.5p {vdd} 34369.5p {vdd}
+ 34384.5p 0 34532.5p 0 34547.5p {vdd} 34618.5p {vdd}
+ 34633.5p 0 34782.5p 0 34797.5p {vdd} 34867.5p {vdd}
+ 34882.5p 0 35032.5p 0 35047.5p {vdd} 35116.5p {vdd}
+ 35131.5p 0 35282.5p 0 35297.5p {vdd} 35365.5p {vdd}
+ 35380.5p 0 35532.5p 0 35547.5p {vdd} 35614.5p {vdd}
+ 35629.5p 0 35782.5p 0 35797.5p {vdd} 35863.5p {vdd}
+ 35878.5p 0 36032.5p 0 36047.5p {vdd} 36112.5p {vdd}
+ 36127.5p 0 36282.5p 0 36297.5p {vdd} 36361.5p {vdd}
+ 36376.5p 0 36532.5p 0 36547.5p {vdd} 36610.5p {vdd}
+ 36625.5p 0 36782.5p 0 36797.5p {vdd} 36859.5p {vdd}
+ 36874.5p 0 37032.5p 0 37047.5p {vdd} 37108.5p {vdd}
+ 37123.5p 0 37282.5p 0 37297.5p {vdd} 37357.5p {vdd}
+ 37372.5p 0 37532.5p 0 37547.5p {vdd} 37606.5p {vdd}
+ 37621.5p 0 37782.5p 0 37797.5p {vdd} 37855.5p {vdd}
+ 37870.5p 0 38032.5p 0 38047.5p {vdd} 38104.5p {vdd}
+ 38119.5p 0 38282.5p 0 38297.5p {vdd} 38353.5p {vdd}
+ 38368.5p 0 38532.5p 0 38547.5p {vdd} 38602.5p {vdd}
+ 38617.5p 0 38782.5p 0 38797.5p {vdd} 38851.5p {vdd}
+ 38866.5p 0 39032.5p 0 39047.5p {vdd} 39100.5p {vdd}
+ 39115.5p 0 39282.5p 0 39297.5p {vdd} 39349.5p {vdd}
+ 39364.5p 0 39532.5p 0 39547.5p {vdd} 39598.5p {vdd}
+ 39613.5p 0 39782.5p 0 39797.5p {vdd} 39847.5p {vdd}
+ 39862.5p 0 40032.5p 0 40047.5p {vdd} 40096.5p {vdd}
+ 40111.5p 0 40282.5p 0 40297.5p {vdd} 40345.5p {vdd}
+ 40360.5p 0 40532.5p 0 40547.5p {vdd} 40594.5p {vdd}
+ 40609.5p 0 40782.5p 0 40797.5p {vdd} 40843.5p {vdd}
+ 40858.5p 0 41032.5p 0 41047.5p {vdd} 41092.5p {vdd}
+ 41107.5p 0 41282.5p 0 41297.5p {vdd} 41341.5p {vdd}
+ 41356.5p 0 41532.5p 0 41547.5p {vdd} 41590.5p {vdd}
+ 41605.5p 0 41782.5p 0 41797.5p {vdd} 41839.5p {vdd}
+ 41854.5p 0 42032.5p 0 42047.5p {vdd} 42088.5p {vdd}
+ 42103.5p 0 42282.5p 0 42297.5p {vdd} 42337.5p {vdd}
+ 42352.5p 0 42532.5p 0 42547.5p {vdd} 42586.5p {vdd}
+ 42601.5p 0 42782.5p 0 42797.5p {vdd} 42835.5p {vdd}
+ 42850.5p 0 43032.5p 0 43047.5p {vdd} 43084.5p {vdd}
+ 43099.5p 0 43282.5p 0 43297.5p {vdd} 43333.5p {vdd}
+ 43348.5p 0 43532.5p 0 43547.5p {vdd} 43582.5p {vdd}
+ 43597.5p 0 43782.5p 0 43797.5p {vdd} 43831.5p {vdd}
+ 43846.5p 0 44032.5p 0 44047.5p {vdd} 44080.5p {vdd}
+ 44095.5p 0 44282.5p 0 44297.5p {vdd} 44329.5p {vdd}
+ 44344.5p 0 44532.5p 0 44547.5p {vdd} 44578.5p {vdd}
+ 44593.5p 0 44782.5p 0 44797.5p {vdd} 44827.5p {vdd}
+ 44842.5p 0 45032.5p 0 45047.5p {vdd} 45076.5p {vdd}
+ 45091.5p 0 45282.5p 0 45297.5p {vdd} 45325.5p {vdd}
+ 45340.5p 0 45532.5p 0 45547.5p {vdd} 45574.5p {vdd}
+ 45589.5p 0 45782.5p 0 45797.5p {vdd} 45823.5p {vdd}
+ 45838.5p 0 46032.5p 0 46047.5p {vdd} 46072.5p {vdd}
+ 46087.5p 0 46142.5p 0 46157.5p {vdd} 46532.5p {vdd}
+ 46547.5p 0 46632.5p 0 46647.5p {vdd} 46782.5p {vdd}
+ 46797.5p 0 46881.5p 0 46896.5p {vdd} 47032.5p {vdd}
+ 47047.5p 0 47130.5p 0 47145.5p {vdd} 47282.5p {vdd}
+ 47297.5p 0 47379.5p 0 47394.5p {vdd} 47532.5p {vdd}
+ 47547.5p 0 47628.5p 0 47643.5p {vdd} 47782.5p {vdd}
+ 47797.5p 0 47877.5p 0 47892.5p {vdd} 48032.5p {vdd}
+ 48047.5p 0 48126.5p 0 48141.5p {vdd} 48282.5p {vdd}
+ 48297.5p 0 48375.5p 0 48390.5p {vdd} 48532.5p {vdd}
+ 48547.5p 0 48624.5p 0 48639.5p {vdd} 48782.5p {vdd}
+ 48797.5p 0 48873.5p 0 48888.5p {vdd} 49032.5p {vdd}
+ 49047.5p 0 49122.5p 0 49137.5p {vdd} 49282.5p {vdd}
+ 49297.5p 0 49371.5p 0 49386.5p {vdd} 49532.5p {vdd}
+ 49547.5p 0 49620.5p 0 49635.5p {vdd} 49782.5p {vdd}
+ 49797.5p 0 49869.5p 0 49884.5p {vdd} 50032.5p {vdd}
+ 50047.5p 0 50118.5p 0 50133.5p {vdd} 50282.5p {vdd}
+ 50297.5p 0 50367.5p 0 50382.5p {vdd} 50532.5p {vdd}
+ 50547.5p 0 50616.5p 0 50631.5p {vdd} 50782.5p {vdd}
+ 50797.5p 0 50865.5p 0 50880.5p {vdd} 51032.5p {vdd}
+ 51047.5p 0 51114.5p 0 51129.5p {vdd} 51282.5p {vdd}
+ 51297.5p 0 51363.5p 0 51378.5p {vdd} 51532.5p {vdd}
+ 51547.5p 0 51612.5p 0 51627.5p {vdd} 51782.5p {vdd}
+ 51797.5p 0 51861.5p 0 51876.5p {vdd} 52032.5p {vdd}
+ 52047.5p 0 52110.5p 0 52125.5p {vdd} 52282.5p {vdd}
+ 52297.5p 0 52359.5p 0 52374.5p {vdd} 52532.5p {vdd}
+ 52547.5p 0 52608.5p 0 52623.5p {vdd} 52782.5p {vdd}
+ 52797.5p 0 52857.5p 0 52872.5p {vdd} 53032.5p {vdd}
+ 53047.5p 0 53106.5p 0 53121.5p {vdd} 53282.5p {vdd}
+ 53297.5p 0 53355.5p 0 53370.5p {vdd} 53532.5p {vdd}
+ 53547.5p 0 53604.5p 0 53619.5p {vdd} 53782.5p {vdd}
+ 53797.5p 0 53853.5p 0 53868.5p {vdd} 54032.5p {vdd}
+ 54047.5p 0 54102.5p 0 54117.5p {vdd} 54282.5p {vdd}
+ 54297.5p 0 54351.5p 0 54366.5p {vdd} 54532.5p {vdd}
+ 54547.5p 0 54600.5p 0 54615.5p {vdd} 54782.5p {vdd}
+ 54797.5p 0 54849.5p 0 54864.5p {vdd} 55032.5p {vdd}
+ 55047.5p 0 55098.5p 0 55113.5p {vdd} 55282.5p {vdd}
+ 55297.5p 0 55347.5p 0 55362.5p {vdd} 55532.5p {vdd}
+ 55547.5p 0 55596.5p 0 55611.5p {vdd} 55782.5p {vdd}
+ 55797.5p 0 55845.5p 0 55860.5p {vdd} 56032.5p {vdd}
+ 56047.5p 0 56094.5p 0 56109.5p {vdd} 56282.5p {vdd}
+ 56297.5p 0 56343.5p 0 56358.5p {vdd} 56532.5p {vdd}
+ 56547.5p 0 56592.5p 0 56607.5p {vdd} 56782.5p {vdd}
+ 56797.5p 0 56841.5p 0 56856.5p {vdd} 57032.5p {vdd}
+ 57047.5p 0 57090.5p 0 57105.5p {vdd} 57282.5p {vdd}
+ 57297.5p 0 57339.5p 0 57354.5p {vdd} 57532.5p {vdd}
+ 57547.5p 0 57588.5p 0 57603.5p {vdd} 57782.5p {vdd}
+ 57797.5p 0 57837.5p 0 57852.5p {vdd} 58032.5p {vdd}
+ 58047.5p 0 58086.5p 0 58101.5p {vdd} 58282.5p {vdd}
+ 58297.5p 0 58335.5p 0 58350.5p {vdd} 58532.5p {vdd}
+ 58547.5p 0 58584.5p 0 58599.5p {vdd} 58782.5p {vdd}
+ 58797.5p 0 58833.5p 0 58848.5p {vdd} 59032.5p {vdd}
+ 59047.5p 0 59082.5p 0 59097.5p {vdd} 59282.5p {vdd}
+ 59297.5p 0 59331.5p 0 59346.5p {vdd} 59532.5p {vdd}
+ 59547.5p 0 59580.5p 0 59595.5p {vdd} 59782.5p {vdd}
+ 59797.5p 0 59829.5p 0 59844.5p {vdd} 60032.5p {vdd}
+ 60047.5p 0 60078.5p 0 60093.5p {vdd} 60282.5p {vdd}
+ 60297.5p 0 60327.5p 0 60342.5p {vdd} 60532.5p {vdd}
+ 60547.5p 0 60576.5p 0 60591.5p {vdd} 60782.5p {vdd}
+ 60797.5p 0 60825.5p 0 60840.5p {vdd} 61032.5p {vdd}
+ 61047.5p 0 61074.5p 0 61089.5p {vdd} 61282.5p {vdd}
+ 61297.5p 0 61323.5p 0 61338.5p {vdd} 61532.5p {vdd}
+ 61547.5p 0 61572.5p 0 61587.5p {vdd})

xdut data clk q vdd 0 dff
xload q clk qnext vdd 0 dff

.tran 0.5p 61850p

.control
set nomeasprint
run
let half = v(vdd)[0] / 2
let edges = vector(244)
compose edges values 350 600 850 1100 1350 1600 1850 2100 2350 2600 2850 3100 3350 3600 3850 4100 4350 4600 4850 5100 5350 5600 5850 6100 6350 6600 6850 7100 7350 7600 7850 8100 8350 8600 8850 9100 9350 9600 9850 10100 10350 10600 10850 11100 11350 11600 11850 12100 12350 12600 12850 13100 13350 13600 13850 14100 14350 14600 14850 15100 15350 15600 15850 16100 16350 16600 16850 17100 17350 17600 17850 18100 18350 18600 18850 19100 19350 19600 19850 20100 20350 20600 20850 21100 21350 21600 21850 22100 22350 22600 22850 23100 23350 23600 23850 24100 24350 24600 24850 25100 25350 25600 25850 26100 26350 26600 26850 27100 27350 27600 27850 28100 28350 28600 28850 29100 29350 29600 29850 30100 30350 30600 31100 31350 31600 31850 32100 32350 32600 32850 33100 33350 33600 33850 34100 34350 34600 34850 35100 35350 35600 35850 36100 36350 36600 36850 37100 37350 37600 37850 38100 38350 38600 38850 39100 39350 39600 39850 40100 40350 40600 40850 41100 41350 41600 41850 42100 42350 42600 42850 43100 43350 43600 43850 44100 44350 44600 44850 45100 45350 45600 45850 46100 46600 46850 47100 47350 47600 47850 48100 48350 48600 48850 49100 49350 49600 49850 50100 50350 50600 50850 51100 51350 51600 51850 52100 52350 52600 52850 53100 53350 53600 53850 54100 54350 54600 54850 55100 55350 55600 55850 56100 56350 56600 56850 57100 57350 57600 57850 58100 58350 58600 58850 59100 59350 59600 59850 60100 60350 60600 60850 61100 61350 61600
let offsets = vector(244)
* offsets are stored 100 ps up, because compose reads a minus sign as a subtraction
compose offsets values 140 140 139 139 138 138 137 137 136 136 135 135 134 134 133 133 132 132 131 131 130 130 129 129 128 128 127 127 126 126 125 125 124 124 123 123 122 122 121 121 120 120 119 119 118 118 117 117 116 116 115 115 114 114 113 113 112 112 111 111 110 110 109 109 108 108 107 107 106 106 105 105 104 104 103 103 102 102 101 101 100 100 99 99 98 98 97 97 96 96 95 95 94 94 93 93 92 92 91 91 90 90 89 89 88 88 87 87 86 86 85 85 84 84 83 83 82 82 81 81 80 80 140 139 138 137 136 135 134 133 132 131 130 129 128 127 126 125 124 123 122 121 120 119 118 117 116 115 114 113 112 111 110 109 108 107 106 105 104 103 102 101 100 99 98 97 96 95 94 93 92 91 90 89 88 87 86 85 84 83 82 81 80 140 139 138 137 136 135 134 133 132 131 130 129 128 127 126 125 124 123 122 121 120 119 118 117 116 115 114 113 112 111 110 109 108 107 106 105 104 103 102 101 100 99 98 97 96 95 94 93 92 91 90 89 88 87 86 85 84 83 82 81 80
let offsets = offsets - 100
let values = vector(244)
compose values values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

* sweeps in order: setup rising, setup falling, hold rising, hold falling
let results = vector(4)
let sweep = 0
while sweep lt 4
  let best = 100
  let reference = 0
  let step = 0
  while step lt 61
    if sweep lt 2
      let index = 2 * step + sweep
    else
      let index = 122 + (sweep - 2) * 61 + step
    end
    let edge = edges[index] * 1e-12
    let t = edge + 90p
    let level = 0
    meas tran level find v(q) at=$&t
    let before = 0
    meas tran before find v(q) at=$&edge
    let delay = -1
    if (before gt half) ne (level gt half)
      let crossing = 0
      meas tran crossing when v(q)=$&half td=$&edge
      let delay = (crossing - edge) * 1e12
    end
    if step eq 0
      let reference = delay
    end
    let good = ((level gt half) eq (values[index] gt 0.5)) and (delay gt 0) and (delay lt 1.1 * reference)
    if good
      let best = offsets[index]
    else
      let step = 61
    end
    let step = step + 1
  end
  let results[sweep] = best
  let sweep = sweep + 1
end

let setup_rise = results[0]
let setup_fall = results[1]
let hold_rise = results[2]
let hold_fall = results[3]
let setup = max(setup_rise, setup_fall)
let hold = max(hold_rise, hold_fall)
print setup_rise setup_fall hold_rise hold_fall setup hold
.endc
.end
