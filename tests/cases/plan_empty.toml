# no libraries
