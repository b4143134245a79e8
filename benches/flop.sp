* bb_flop timing offset: d edge swept across the clock edge, one decision a cycle
xdut d clk q vdd_logic gnd bb_flop
vsupply vdd_logic 0 {vdd_logic}

* d and clk from CMOS stages, 40 ps edges through 50 Ohm; d moves 0.25 ps a cycle, skew -8.875 to 9.125 ps, positive when d leads
rd d_src d 50
rclk clk_src clk 50
vd d_src 0 pwl (
+ 0 0 988.88p 0 1028.88p {vdd_logic} 2588.88p {vdd_logic} 2628.88p 0
+ 4188.62p 0 4228.62p {vdd_logic} 5788.62p {vdd_logic} 5828.62p 0 7388.38p 0
+ 7428.38p {vdd_logic} 8988.38p {vdd_logic} 9028.38p 0 10588.12p 0 10628.12p {vdd_logic}
+ 12188.12p {vdd_logic} 12228.12p 0 13787.88p 0 13827.88p {vdd_logic} 15387.88p {vdd_logic}
+ 15427.88p 0 16987.62p 0 17027.62p {vdd_logic} 18587.62p {vdd_logic} 18627.62p 0
+ 20187.38p 0 20227.38p {vdd_logic} 21787.38p {vdd_logic} 21827.38p 0 23387.12p 0
+ 23427.12p {vdd_logic} 24987.12p {vdd_logic} 25027.12p 0 26586.88p 0 26626.88p {vdd_logic}
+ 28186.88p {vdd_logic} 28226.88p 0 29786.62p 0 29826.62p {vdd_logic} 31386.62p {vdd_logic}
+ 31426.62p 0 32986.38p 0 33026.38p {vdd_logic} 34586.38p {vdd_logic} 34626.38p 0
+ 36186.12p 0 36226.12p {vdd_logic} 37786.12p {vdd_logic} 37826.12p 0 39385.88p 0
+ 39425.88p {vdd_logic} 40985.88p {vdd_logic} 41025.88p 0 42585.62p 0 42625.62p {vdd_logic}
+ 44185.62p {vdd_logic} 44225.62p 0 45785.38p 0 45825.38p {vdd_logic} 47385.38p {vdd_logic}
+ 47425.38p 0 48985.12p 0 49025.12p {vdd_logic} 50585.12p {vdd_logic} 50625.12p 0
+ 52184.88p 0 52224.88p {vdd_logic} 53784.88p {vdd_logic} 53824.88p 0 55384.62p 0
+ 55424.62p {vdd_logic} 56984.62p {vdd_logic} 57024.62p 0 58584.38p 0 58624.38p {vdd_logic}
+ 60184.38p {vdd_logic} 60224.38p 0 61784.12p 0 61824.12p {vdd_logic} 63384.12p {vdd_logic}
+ 63424.12p 0 64983.88p 0 65023.88p {vdd_logic} 66583.88p {vdd_logic} 66623.88p 0
+ 68183.62p 0 68223.62p {vdd_logic} 69783.62p {vdd_logic} 69823.62p 0 71383.38p 0
+ 71423.38p {vdd_logic} 72983.38p {vdd_logic} 73023.38p 0 74583.12p 0 74623.12p {vdd_logic}
+ 76183.12p {vdd_logic} 76223.12p 0 77782.88p 0 77822.88p {vdd_logic} 79382.88p {vdd_logic}
+ 79422.88p 0 80982.62p 0 81022.62p {vdd_logic} 82582.62p {vdd_logic} 82622.62p 0
+ 84182.38p 0 84222.38p {vdd_logic} 85782.38p {vdd_logic} 85822.38p 0 87382.12p 0
+ 87422.12p {vdd_logic} 88982.12p {vdd_logic} 89022.12p 0 90581.88p 0 90621.88p {vdd_logic}
+ 92181.88p {vdd_logic} 92221.88p 0 93781.62p 0 93821.62p {vdd_logic} 95381.62p {vdd_logic}
+ 95421.62p 0 96981.38p 0 97021.38p {vdd_logic} 98581.38p {vdd_logic} 98621.38p 0
+ 100181.12p 0 100221.12p {vdd_logic} 101781.12p {vdd_logic} 101821.12p 0 103380.88p 0
+ 103420.88p {vdd_logic} 104980.88p {vdd_logic} 105020.88p 0 106580.62p 0 106620.62p {vdd_logic}
+ 108180.62p {vdd_logic} 108220.62p 0 109780.38p 0 109820.38p {vdd_logic} 111380.38p {vdd_logic}
+ 111420.38p 0 112980.12p 0 113020.12p {vdd_logic} 114580.12p {vdd_logic} 114620.12p 0
+ 116179.88p 0 116219.88p {vdd_logic} 117779.88p {vdd_logic} 117819.88p 0 119379.62p 0
+ 119419.62p {vdd_logic} 120979.62p {vdd_logic} 121019.62p 0 122579.38p 0 122619.38p {vdd_logic}
+ 124179.38p {vdd_logic} 124219.38p 0 125779.12p 0 125819.12p {vdd_logic} 127379.12p {vdd_logic}
+ 127419.12p 0 128978.88p 0 129018.88p {vdd_logic} 130578.88p {vdd_logic} 130618.88p 0
+ 132178.62p 0 132218.62p {vdd_logic} 133778.62p {vdd_logic} 133818.62p 0 135378.38p 0
+ 135418.38p {vdd_logic} 136978.38p {vdd_logic} 137018.38p 0 138578.12p 0 138618.12p {vdd_logic}
+ 140178.12p {vdd_logic} 140218.12p 0 141777.88p 0 141817.88p {vdd_logic} 143377.88p {vdd_logic}
+ 143417.88p 0 144977.62p 0 145017.62p {vdd_logic} 146577.62p {vdd_logic} 146617.62p 0
+ 148177.38p 0 148217.38p {vdd_logic} 149777.38p {vdd_logic} 149817.38p 0 151377.12p 0
+ 151417.12p {vdd_logic} 152977.12p {vdd_logic} 153017.12p 0 154576.88p 0 154616.88p {vdd_logic}
+ 156176.88p {vdd_logic} 156216.88p 0 157776.62p 0 157816.62p {vdd_logic} 159376.62p {vdd_logic}
+ 159416.62p 0 160976.38p 0 161016.38p {vdd_logic} 162576.38p {vdd_logic} 162616.38p 0
+ 164176.12p 0 164216.12p {vdd_logic} 165776.12p {vdd_logic} 165816.12p 0 167375.88p 0
+ 167415.88p {vdd_logic} 168975.88p {vdd_logic} 169015.88p 0 170575.62p 0 170615.62p {vdd_logic}
+ 172175.62p {vdd_logic} 172215.62p 0 173775.38p 0 173815.38p {vdd_logic} 175375.38p {vdd_logic}
+ 175415.38p 0 176975.12p 0 177015.12p {vdd_logic} 178575.12p {vdd_logic} 178615.12p 0
+ 180174.88p 0 180214.88p {vdd_logic} 181774.88p {vdd_logic} 181814.88p 0 183374.62p 0
+ 183414.62p {vdd_logic} 184974.62p {vdd_logic} 185014.62p 0 186574.38p 0 186614.38p {vdd_logic}
+ 188174.38p {vdd_logic} 188214.38p 0 189774.12p 0 189814.12p {vdd_logic} 191374.12p {vdd_logic}
+ 191414.12p 0 192973.88p 0 193013.88p {vdd_logic} 194573.88p {vdd_logic} 194613.88p 0
+ 196173.62p 0 196213.62p {vdd_logic} 197773.62p {vdd_logic} 197813.62p 0 199373.38p 0
+ 199413.38p {vdd_logic} 200973.38p {vdd_logic} 201013.38p 0 202573.12p 0 202613.12p {vdd_logic}
+ 204173.12p {vdd_logic} 204213.12p 0 205772.88p 0 205812.88p {vdd_logic} 207372.88p {vdd_logic}
+ 207412.88p 0 208972.62p 0 209012.62p {vdd_logic} 210572.62p {vdd_logic} 210612.62p 0
+ 212172.38p 0 212212.38p {vdd_logic} 213772.38p {vdd_logic} 213812.38p 0 215372.12p 0
+ 215412.12p {vdd_logic} 216972.12p {vdd_logic} 217012.12p 0 218571.88p 0 218611.88p {vdd_logic}
+ 220171.88p {vdd_logic} 220211.88p 0 221771.62p 0 221811.62p {vdd_logic} 223371.62p {vdd_logic}
+ 223411.62p 0 224971.38p 0 225011.38p {vdd_logic} 226571.38p {vdd_logic} 226611.38p 0
+ 228171.12p 0 228211.12p {vdd_logic} 229771.12p {vdd_logic} 229811.12p 0 231370.88p 0
+ 231410.88p {vdd_logic} 232970.88p {vdd_logic} 233010.88p 0
+ )
vclk clk_src 0 pwl (
+ 0 0 980.00p 0 1020.00p {vdd_logic} 2580.00p {vdd_logic} 2620.00p 0
+ 4180.00p 0 4220.00p {vdd_logic} 5780.00p {vdd_logic} 5820.00p 0 7380.00p 0
+ 7420.00p {vdd_logic} 8980.00p {vdd_logic} 9020.00p 0 10580.00p 0 10620.00p {vdd_logic}
+ 12180.00p {vdd_logic} 12220.00p 0 13780.00p 0 13820.00p {vdd_logic} 15380.00p {vdd_logic}
+ 15420.00p 0 16980.00p 0 17020.00p {vdd_logic} 18580.00p {vdd_logic} 18620.00p 0
+ 20180.00p 0 20220.00p {vdd_logic} 21780.00p {vdd_logic} 21820.00p 0 23380.00p 0
+ 23420.00p {vdd_logic} 24980.00p {vdd_logic} 25020.00p 0 26580.00p 0 26620.00p {vdd_logic}
+ 28180.00p {vdd_logic} 28220.00p 0 29780.00p 0 29820.00p {vdd_logic} 31380.00p {vdd_logic}
+ 31420.00p 0 32980.00p 0 33020.00p {vdd_logic} 34580.00p {vdd_logic} 34620.00p 0
+ 36180.00p 0 36220.00p {vdd_logic} 37780.00p {vdd_logic} 37820.00p 0 39380.00p 0
+ 39420.00p {vdd_logic} 40980.00p {vdd_logic} 41020.00p 0 42580.00p 0 42620.00p {vdd_logic}
+ 44180.00p {vdd_logic} 44220.00p 0 45780.00p 0 45820.00p {vdd_logic} 47380.00p {vdd_logic}
+ 47420.00p 0 48980.00p 0 49020.00p {vdd_logic} 50580.00p {vdd_logic} 50620.00p 0
+ 52180.00p 0 52220.00p {vdd_logic} 53780.00p {vdd_logic} 53820.00p 0 55380.00p 0
+ 55420.00p {vdd_logic} 56980.00p {vdd_logic} 57020.00p 0 58580.00p 0 58620.00p {vdd_logic}
+ 60180.00p {vdd_logic} 60220.00p 0 61780.00p 0 61820.00p {vdd_logic} 63380.00p {vdd_logic}
+ 63420.00p 0 64980.00p 0 65020.00p {vdd_logic} 66580.00p {vdd_logic} 66620.00p 0
+ 68180.00p 0 68220.00p {vdd_logic} 69780.00p {vdd_logic} 69820.00p 0 71380.00p 0
+ 71420.00p {vdd_logic} 72980.00p {vdd_logic} 73020.00p 0 74580.00p 0 74620.00p {vdd_logic}
+ 76180.00p {vdd_logic} 76220.00p 0 77780.00p 0 77820.00p {vdd_logic} 79380.00p {vdd_logic}
+ 79420.00p 0 80980.00p 0 81020.00p {vdd_logic} 82580.00p {vdd_logic} 82620.00p 0
+ 84180.00p 0 84220.00p {vdd_logic} 85780.00p {vdd_logic} 85820.00p 0 87380.00p 0
+ 87420.00p {vdd_logic} 88980.00p {vdd_logic} 89020.00p 0 90580.00p 0 90620.00p {vdd_logic}
+ 92180.00p {vdd_logic} 92220.00p 0 93780.00p 0 93820.00p {vdd_logic} 95380.00p {vdd_logic}
+ 95420.00p 0 96980.00p 0 97020.00p {vdd_logic} 98580.00p {vdd_logic} 98620.00p 0
+ 100180.00p 0 100220.00p {vdd_logic} 101780.00p {vdd_logic} 101820.00p 0 103380.00p 0
+ 103420.00p {vdd_logic} 104980.00p {vdd_logic} 105020.00p 0 106580.00p 0 106620.00p {vdd_logic}
+ 108180.00p {vdd_logic} 108220.00p 0 109780.00p 0 109820.00p {vdd_logic} 111380.00p {vdd_logic}
+ 111420.00p 0 112980.00p 0 113020.00p {vdd_logic} 114580.00p {vdd_logic} 114620.00p 0
+ 116180.00p 0 116220.00p {vdd_logic} 117780.00p {vdd_logic} 117820.00p 0 119380.00p 0
+ 119420.00p {vdd_logic} 120980.00p {vdd_logic} 121020.00p 0 122580.00p 0 122620.00p {vdd_logic}
+ 124180.00p {vdd_logic} 124220.00p 0 125780.00p 0 125820.00p {vdd_logic} 127380.00p {vdd_logic}
+ 127420.00p 0 128980.00p 0 129020.00p {vdd_logic} 130580.00p {vdd_logic} 130620.00p 0
+ 132180.00p 0 132220.00p {vdd_logic} 133780.00p {vdd_logic} 133820.00p 0 135380.00p 0
+ 135420.00p {vdd_logic} 136980.00p {vdd_logic} 137020.00p 0 138580.00p 0 138620.00p {vdd_logic}
+ 140180.00p {vdd_logic} 140220.00p 0 141780.00p 0 141820.00p {vdd_logic} 143380.00p {vdd_logic}
+ 143420.00p 0 144980.00p 0 145020.00p {vdd_logic} 146580.00p {vdd_logic} 146620.00p 0
+ 148180.00p 0 148220.00p {vdd_logic} 149780.00p {vdd_logic} 149820.00p 0 151380.00p 0
+ 151420.00p {vdd_logic} 152980.00p {vdd_logic} 153020.00p 0 154580.00p 0 154620.00p {vdd_logic}
+ 156180.00p {vdd_logic} 156220.00p 0 157780.00p 0 157820.00p {vdd_logic} 159380.00p {vdd_logic}
+ 159420.00p 0 160980.00p 0 161020.00p {vdd_logic} 162580.00p {vdd_logic} 162620.00p 0
+ 164180.00p 0 164220.00p {vdd_logic} 165780.00p {vdd_logic} 165820.00p 0 167380.00p 0
+ 167420.00p {vdd_logic} 168980.00p {vdd_logic} 169020.00p 0 170580.00p 0 170620.00p {vdd_logic}
+ 172180.00p {vdd_logic} 172220.00p 0 173780.00p 0 173820.00p {vdd_logic} 175380.00p {vdd_logic}
+ 175420.00p 0 176980.00p 0 177020.00p {vdd_logic} 178580.00p {vdd_logic} 178620.00p 0
+ 180180.00p 0 180220.00p {vdd_logic} 181780.00p {vdd_logic} 181820.00p 0 183380.00p 0
+ 183420.00p {vdd_logic} 184980.00p {vdd_logic} 185020.00p 0 186580.00p 0 186620.00p {vdd_logic}
+ 188180.00p {vdd_logic} 188220.00p 0 189780.00p 0 189820.00p {vdd_logic} 191380.00p {vdd_logic}
+ 191420.00p 0 192980.00p 0 193020.00p {vdd_logic} 194580.00p {vdd_logic} 194620.00p 0
+ 196180.00p 0 196220.00p {vdd_logic} 197780.00p {vdd_logic} 197820.00p 0 199380.00p 0
+ 199420.00p {vdd_logic} 200980.00p {vdd_logic} 201020.00p 0 202580.00p 0 202620.00p {vdd_logic}
+ 204180.00p {vdd_logic} 204220.00p 0 205780.00p 0 205820.00p {vdd_logic} 207380.00p {vdd_logic}
+ 207420.00p 0 208980.00p 0 209020.00p {vdd_logic} 210580.00p {vdd_logic} 210620.00p 0
+ 212180.00p 0 212220.00p {vdd_logic} 213780.00p {vdd_logic} 213820.00p 0 215380.00p 0
+ 215420.00p {vdd_logic} 216980.00p {vdd_logic} 217020.00p 0 218580.00p 0 218620.00p {vdd_logic}
+ 220180.00p {vdd_logic} 220220.00p 0 221780.00p 0 221820.00p {vdd_logic} 223380.00p {vdd_logic}
+ 223420.00p 0 224980.00p 0 225020.00p {vdd_logic} 226580.00p {vdd_logic} 226620.00p 0
+ 228180.00p 0 228220.00p {vdd_logic} 229780.00p {vdd_logic} 229820.00p 0 231380.00p 0
+ 231420.00p {vdd_logic} 232980.00p {vdd_logic} 233020.00p 0
+ )
* retiming flop input and route
cq q 0 3f

.tran 1p 235.200n 0 5p
.control
run
if length(time) < 100
  echo "flop: transient did not run"
  quit 1
end

* decisions and the flip point are taken from these waves by benches/flop_local.py
linearize v(q) v(d) v(clk) v(d_src) v(clk_src) v(vdd_logic)
wrdata flop_waves.txt v(q) v(d) v(clk) v(d_src) v(clk_src) v(vdd_logic)
.endc
.end
