add_test(NAME generator_table COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_generator_table.py)
