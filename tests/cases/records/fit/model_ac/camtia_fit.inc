* card stand-in for the record tests
.model camtia_fit camtia ( r_in = 2 )
