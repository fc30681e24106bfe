VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dq_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10.08 BY 10.08 ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 0.200 0.000 0.224 0.100 ;
    END
  END clk
  PIN rst_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 0.500 0.000 0.524 0.100 ;
    END
  END rst_n
  PIN tie_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 0.800 0.000 0.824 0.100 ;
    END
  END tie_in
  PIN cmd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 1.100 0.000 1.124 0.100 ;
    END
  END cmd
  PIN mode
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 1.400 0.000 1.424 0.100 ;
    END
  END mode
  PIN sel
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 1.700 0.000 1.724 0.100 ;
    END
  END sel
  PIN sel_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 2.000 0.000 2.024 0.100 ;
    END
  END sel_b
  PIN status
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 2.300 0.000 2.324 0.100 ;
    END
  END status
  PIN word
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 2.600 0.000 2.624 0.100 ;
    END
  END word
  PIN pin_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 2.900 0.000 2.924 0.100 ;
    END
  END pin_out
  PIN spare
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 3.200 0.000 3.224 0.100 ;
    END
  END spare
END dq_slice

MACRO dq_ctrl
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10.08 BY 10.08 ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 0.200 0.000 0.224 0.100 ;
    END
  END clk
  PIN rst_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 0.500 0.000 0.524 0.100 ;
    END
  END rst_n
  PIN cmd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 0.800 0.000 0.824 0.100 ;
    END
  END cmd
  PIN mode
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 1.100 0.000 1.124 0.100 ;
    END
  END mode
  PIN spare_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 1.400 0.000 1.424 0.100 ;
    END
  END spare_out
  PIN sel_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 1.700 0.000 1.724 0.100 ;
    END
  END sel_0
  PIN sel_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 2.000 0.000 2.024 0.100 ;
    END
  END sel_1
  PIN sel_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 2.300 0.000 2.324 0.100 ;
    END
  END sel_2
  PIN sel_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 2.600 0.000 2.624 0.100 ;
    END
  END sel_3
  PIN sel_4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 2.900 0.000 2.924 0.100 ;
    END
  END sel_4
  PIN sel_5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 3.200 0.000 3.224 0.100 ;
    END
  END sel_5
  PIN sel_6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 3.500 0.000 3.524 0.100 ;
    END
  END sel_6
  PIN sel_7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 3.800 0.000 3.824 0.100 ;
    END
  END sel_7
  PIN sel_b3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 4.100 0.000 4.124 0.100 ;
    END
  END sel_b3
  PIN status_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 4.400 0.000 4.424 0.100 ;
    END
  END status_0
  PIN status_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 4.700 0.000 4.724 0.100 ;
    END
  END status_1
  PIN status_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 5.000 0.000 5.024 0.100 ;
    END
  END status_2
  PIN status_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 5.300 0.000 5.324 0.100 ;
    END
  END status_3
  PIN status_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 5.600 0.000 5.624 0.100 ;
    END
  END status_4
  PIN status_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 5.900 0.000 5.924 0.100 ;
    END
  END status_5
  PIN status_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 6.200 0.000 6.224 0.100 ;
    END
  END status_6
  PIN status_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 6.500 0.000 6.524 0.100 ;
    END
  END status_7
  PIN word_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 6.800 0.000 6.824 0.100 ;
    END
  END word_0
  PIN word_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 7.100 0.000 7.124 0.100 ;
    END
  END word_1
  PIN word_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 7.400 0.000 7.424 0.100 ;
    END
  END word_2
  PIN word_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 7.700 0.000 7.724 0.100 ;
    END
  END word_3
  PIN word_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 8.000 0.000 8.024 0.100 ;
    END
  END word_4
  PIN word_5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 8.300 0.000 8.324 0.100 ;
    END
  END word_5
  PIN word_6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 8.600 0.000 8.624 0.100 ;
    END
  END word_6
  PIN word_7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 8.900 0.000 8.924 0.100 ;
    END
  END word_7
  PIN lane0_out
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M4 ;
        RECT 9.200 0.000 9.224 0.100 ;
    END
  END lane0_out
END dq_ctrl

END LIBRARY
