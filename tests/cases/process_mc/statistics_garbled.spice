*    statistics{
*       process{
*          vary sw_rp1                   dist=uniform   std=2.5*process_mc_factor       percent=yes
*       }
*    }
