* ==============================================================================
* ref_ladder.spice  125-unit reference divider with decoupled taps
* ==============================================================================

.subckt ref_ladder vref vref_hi vref_lo vref_droop vref_rise vss

* unit resistors, each its own mismatch draw, about 4.4 kohm
* 4 units above vref_hi, the release tap one unit below vref
xru125  vref     vref_rise vss  sky130_fd_pr__res_high_po_0p35 l=4
xru124  vref_rise n123    vss  sky130_fd_pr__res_high_po_0p35 l=4
xru123  n123     n122     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru122  n122     vref_hi  vss  sky130_fd_pr__res_high_po_0p35 l=4
* 2 units between the taps
xru121  vref_hi  n120     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru120  n120     vref_lo  vss  sky130_fd_pr__res_high_po_0p35 l=4
* 119 units below vref_lo, the droop tap at unit 116
xru119  vref_lo  n118     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru118  n118     n117     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru117  n117     vref_droop vss  sky130_fd_pr__res_high_po_0p35 l=4
xru116  vref_droop n115  vss  sky130_fd_pr__res_high_po_0p35 l=4
xru115  n115     n114     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru114  n114     n113     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru113  n113     n112     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru112  n112     n111     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru111  n111     n110     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru110  n110     n109     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru109  n109     n108     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru108  n108     n107     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru107  n107     n106     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru106  n106     n105     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru105  n105     n104     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru104  n104     n103     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru103  n103     n102     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru102  n102     n101     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru101  n101     n100     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru100  n100     n099     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru099  n099     n098     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru098  n098     n097     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru097  n097     n096     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru096  n096     n095     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru095  n095     n094     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru094  n094     n093     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru093  n093     n092     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru092  n092     n091     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru091  n091     n090     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru090  n090     n089     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru089  n089     n088     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru088  n088     n087     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru087  n087     n086     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru086  n086     n085     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru085  n085     n084     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru084  n084     n083     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru083  n083     n082     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru082  n082     n081     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru081  n081     n080     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru080  n080     n079     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru079  n079     n078     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru078  n078     n077     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru077  n077     n076     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru076  n076     n075     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru075  n075     n074     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru074  n074     n073     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru073  n073     n072     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru072  n072     n071     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru071  n071     n070     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru070  n070     n069     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru069  n069     n068     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru068  n068     n067     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru067  n067     n066     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru066  n066     n065     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru065  n065     n064     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru064  n064     n063     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru063  n063     n062     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru062  n062     n061     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru061  n061     n060     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru060  n060     n059     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru059  n059     n058     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru058  n058     n057     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru057  n057     n056     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru056  n056     n055     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru055  n055     n054     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru054  n054     n053     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru053  n053     n052     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru052  n052     n051     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru051  n051     n050     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru050  n050     n049     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru049  n049     n048     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru048  n048     n047     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru047  n047     n046     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru046  n046     n045     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru045  n045     n044     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru044  n044     n043     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru043  n043     n042     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru042  n042     n041     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru041  n041     n040     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru040  n040     n039     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru039  n039     n038     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru038  n038     n037     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru037  n037     n036     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru036  n036     n035     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru035  n035     n034     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru034  n034     n033     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru033  n033     n032     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru032  n032     n031     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru031  n031     n030     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru030  n030     n029     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru029  n029     n028     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru028  n028     n027     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru027  n027     n026     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru026  n026     n025     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru025  n025     n024     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru024  n024     n023     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru023  n023     n022     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru022  n022     n021     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru021  n021     n020     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru020  n020     n019     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru019  n019     n018     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru018  n018     n017     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru017  n017     n016     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru016  n016     n015     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru015  n015     n014     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru014  n014     n013     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru013  n013     n012     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru012  n012     n011     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru011  n011     n010     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru010  n010     n009     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru009  n009     n008     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru008  n008     n007     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru007  n007     n006     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru006  n006     n005     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru005  n005     n004     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru004  n004     n003     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru003  n003     n002     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru002  n002     n001     vss  sky130_fd_pr__res_high_po_0p35 l=4
xru001  n001     vss      vss  sky130_fd_pr__res_high_po_0p35 l=4

* tap decoupling, 3.3 pF each
xchi     vref_hi  vss  sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xclo     vref_lo  vss  sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire loads
cw_n123  n123  vss 2f
cw_n122  n122  vss 2f
cw_n120  n120  vss 2f
cw_n118  n118  vss 2f
cw_n117  n117  vss 2f
cw_n115  n115  vss 2f
cw_n114  n114  vss 2f
cw_n113  n113  vss 2f
cw_n112  n112  vss 2f
cw_n111  n111  vss 2f
cw_n110  n110  vss 2f
cw_n109  n109  vss 2f
cw_n108  n108  vss 2f
cw_n107  n107  vss 2f
cw_n106  n106  vss 2f
cw_n105  n105  vss 2f
cw_n104  n104  vss 2f
cw_n103  n103  vss 2f
cw_n102  n102  vss 2f
cw_n101  n101  vss 2f
cw_n100  n100  vss 2f
cw_n099  n099  vss 2f
cw_n098  n098  vss 2f
cw_n097  n097  vss 2f
cw_n096  n096  vss 2f
cw_n095  n095  vss 2f
cw_n094  n094  vss 2f
cw_n093  n093  vss 2f
cw_n092  n092  vss 2f
cw_n091  n091  vss 2f
cw_n090  n090  vss 2f
cw_n089  n089  vss 2f
cw_n088  n088  vss 2f
cw_n087  n087  vss 2f
cw_n086  n086  vss 2f
cw_n085  n085  vss 2f
cw_n084  n084  vss 2f
cw_n083  n083  vss 2f
cw_n082  n082  vss 2f
cw_n081  n081  vss 2f
cw_n080  n080  vss 2f
cw_n079  n079  vss 2f
cw_n078  n078  vss 2f
cw_n077  n077  vss 2f
cw_n076  n076  vss 2f
cw_n075  n075  vss 2f
cw_n074  n074  vss 2f
cw_n073  n073  vss 2f
cw_n072  n072  vss 2f
cw_n071  n071  vss 2f
cw_n070  n070  vss 2f
cw_n069  n069  vss 2f
cw_n068  n068  vss 2f
cw_n067  n067  vss 2f
cw_n066  n066  vss 2f
cw_n065  n065  vss 2f
cw_n064  n064  vss 2f
cw_n063  n063  vss 2f
cw_n062  n062  vss 2f
cw_n061  n061  vss 2f
cw_n060  n060  vss 2f
cw_n059  n059  vss 2f
cw_n058  n058  vss 2f
cw_n057  n057  vss 2f
cw_n056  n056  vss 2f
cw_n055  n055  vss 2f
cw_n054  n054  vss 2f
cw_n053  n053  vss 2f
cw_n052  n052  vss 2f
cw_n051  n051  vss 2f
cw_n050  n050  vss 2f
cw_n049  n049  vss 2f
cw_n048  n048  vss 2f
cw_n047  n047  vss 2f
cw_n046  n046  vss 2f
cw_n045  n045  vss 2f
cw_n044  n044  vss 2f
cw_n043  n043  vss 2f
cw_n042  n042  vss 2f
cw_n041  n041  vss 2f
cw_n040  n040  vss 2f
cw_n039  n039  vss 2f
cw_n038  n038  vss 2f
cw_n037  n037  vss 2f
cw_n036  n036  vss 2f
cw_n035  n035  vss 2f
cw_n034  n034  vss 2f
cw_n033  n033  vss 2f
cw_n032  n032  vss 2f
cw_n031  n031  vss 2f
cw_n030  n030  vss 2f
cw_n029  n029  vss 2f
cw_n028  n028  vss 2f
cw_n027  n027  vss 2f
cw_n026  n026  vss 2f
cw_n025  n025  vss 2f
cw_n024  n024  vss 2f
cw_n023  n023  vss 2f
cw_n022  n022  vss 2f
cw_n021  n021  vss 2f
cw_n020  n020  vss 2f
cw_n019  n019  vss 2f
cw_n018  n018  vss 2f
cw_n017  n017  vss 2f
cw_n016  n016  vss 2f
cw_n015  n015  vss 2f
cw_n014  n014  vss 2f
cw_n013  n013  vss 2f
cw_n012  n012  vss 2f
cw_n011  n011  vss 2f
cw_n010  n010  vss 2f
cw_n009  n009  vss 2f
cw_n008  n008  vss 2f
cw_n007  n007  vss 2f
cw_n006  n006  vss 2f
cw_n005  n005  vss 2f
cw_n004  n004  vss 2f
cw_n003  n003  vss 2f
cw_n002  n002  vss 2f
cw_n001  n001  vss 2f

.ends ref_ladder
