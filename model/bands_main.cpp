#include "bands.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return dpc::run_bands(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
