add_test(NAME check_figures COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_check_figures.py)
