VERSION 5.8 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2 BY 4 ;
END sg13g2_inv_1
MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 3 BY 4 ;
END sg13g2_nand2_1
END LIBRARY
