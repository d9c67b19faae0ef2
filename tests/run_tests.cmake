add_test(NAME run_tests COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_run_tests.py)
add_test(NAME make_environment COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_environment.py)
