* st_alsarawi sizing screen with every body on its rail
* =============================================================================
* case11_alsarawi_screen.sp    Coarse sizing grid of st_alsarawi, bodies on rails
* =============================================================================
*
* Steps of 5 mV keep the grid short. The runner takes the best sizings again
* in 1 mV steps over every corner.

.lib cornerMOShv.lib mos_tt
.param w1=5u w2=2.5u w5=64u w6=64u lin=0.45u lfb=0.45u
.include st_alsarawi_screen.spice

Vio iovdd 0 3.3
Va a 0 0
X1 a y iovdd 0 0 0 st_alsarawi
Iload y 0 dc 0

.control
set num_threads=1
* the runner sets vhl, vlh or swing
set measure = vhl
strcmp is_vhl $measure vhl
strcmp is_vlh $measure vlh

foreach lfb 0.45u 5u
 foreach lin 0.45u 2u
  foreach w6 4u 16u 64u 142u
   foreach w5 4u 16u 64u 142u
    foreach w2 1u 2.5u 5u 10u 20u
     foreach w1 1u 2.5u 5u 10u 20u
      alterparam w1 = $w1
      alterparam w2 = $w2
      alterparam w5 = $w5
      alterparam w6 = $w6
      alterparam lin = $lin
      alterparam lfb = $lfb
      reset

      if $is_vhl = 0
        alter Vio 3.6
        option temp=-40
        dc Va 0 3.6 5m
        meas dc value when v(y)=1.8
      else
        if $is_vlh = 0
          alter Vio 3.0
          option temp=-40
          dc Va 3.0 0 -5m
          meas dc value when v(y)=1.5
        else
          * swing: 10 uA out of a high Y, into a low Y
          alter Vio 3.0
          option temp=150
          alter Iload dc = 10u
          op
          set voh = "$&v(y)"
          alter Va dc = 3.0
          alter Iload dc = -10u
          op
          let value = ($voh - v(y))/3.0
        end
      end

      echo size $w1 $w2 $w5 $w6 $lin $lfb $&value
      destroy all
     end
    end
   end
  end
 end
end
.endc
.end
