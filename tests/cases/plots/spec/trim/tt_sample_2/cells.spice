* The cells of bench trim
* dw_feedback, extracted by Magic
* dw_ota, extracted by Magic
