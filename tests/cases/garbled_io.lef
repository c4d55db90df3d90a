VERSION 5.8 ;
MACRO sg13g2_IOPadIn
    SIZE 80.000 BY one-eighty ;
    SITE sg13g2_ioSite ;
END sg13g2_IOPadIn
