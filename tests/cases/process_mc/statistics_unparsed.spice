*    statistics{
*       process{
*          vary sw_rp1   dist=gauss   sigma=2.5
*       }
*    }
