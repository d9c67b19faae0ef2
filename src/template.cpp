#include "template.hpp"
#include <fstream>
#include <sstream>

namespace omber {

Template Template::load(const std::string &path) {
    std::ifstream in(path);
    if (!in) fail("cannot read template " + path);
    Template result;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string key;
        if (!(words >> key)) continue;
        std::string where = path + ":" + std::to_string(number);
        if (key == "model") {
            DeviceModel model;
            std::string polarity;
            if (!(words >> model.name >> polarity >> model.minW >> model.minL) ||
                (polarity != "n" && polarity != "p"))
                fail(where + ": model line needs name, n or p, minimum W and minimum L");
            model.polarity = polarity[0];
            result.models[model.name] = model;
            continue;
        }
        std::string value;
        if (!(words >> value)) fail(where + ": " + key + " has no value");
        if (result.values.count(key)) fail(where + ": " + key + " is given twice");
        result.values[key] = value;
    }
    return result;
}

std::string Template::text(const std::string &key) const {
    auto found = values.find(key);
    if (found == values.end()) fail("template has no value for " + key);
    return found->second;
}

double Template::um(const std::string &key) const {
    std::string value = text(key);
    try {
        size_t used = 0;
        double number = std::stod(value, &used);
        if (used != value.size()) throw std::invalid_argument(value);
        return number;
    } catch (const std::exception &) {
        fail("template value of " + key + " is not a number: " + value);
    }
}

const DeviceModel *Template::model(const std::string &name) const {
    auto found = models.find(name);
    return found == models.end() ? nullptr : &found->second;
}

} // namespace omber
