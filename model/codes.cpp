// Codes file
#include "codes.h"

#include <fstream>
#include <map>
#include <sstream>

namespace model {

void write_codes(const Codes& codes, const std::string& corner, const std::string& path) {
    std::ofstream out(path);
    if (!out) throw ParamError(path + ":0: cannot write the codes file");
    out << "# codes at " << corner << ", written by the model from the logic's registers\n";
    out << "zt " << codes.zt << "\nlt " << codes.lt << "\npre " << codes.pre << "\npost " << codes.post
        << "\nmain " << codes.main() << "\n";
}

Codes read_codes(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw ParamError(path + ":0: cannot open the codes file");
    const std::map<std::string, std::pair<int, int>> range = {
        {"zt", {0, 31}}, {"lt", {0, 63}}, {"pre", {0, 7}}, {"post", {0, 31}}, {"main", {0, 64}}};
    std::map<std::string, int> value;
    std::map<std::string, long> seen;
    std::string text;
    long line = 0;
    auto fail = [&](long at, const std::string& what) {
        throw ParamError(path + ":" + std::to_string(at) + ": " + what);
    };

    while (std::getline(in, text)) {
        ++line;
        auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        std::string key, number, extra;
        if (!(words >> key)) continue;
        if (!range.count(key)) fail(line, "unknown key " + key);
        if (seen.count(key)) fail(line, "key " + key + " repeated");
        if (!(words >> number) || (words >> extra)) fail(line, key + " takes 1 value");
        size_t used = 0;
        int code = 0;
        try {
            code = std::stoi(number, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != number.size()) fail(line, key + ": '" + number + "' is not an integer");
        auto [low, high] = range.at(key);
        if (code < low || code > high)
            fail(line, key + " " + number + " out of " + std::to_string(low) + ".." + std::to_string(high));
        value[key] = code;
        seen[key] = line;
    }
    for (const auto& entry : range)
        if (!seen.count(entry.first)) fail(line, "no key " + entry.first + " in the file");

    Codes codes;
    codes.zt = value["zt"];
    codes.lt = value["lt"];
    codes.pre = value["pre"];
    codes.post = value["post"];
    if (value["main"] != codes.main()) fail(seen["main"], "main is not 64 - pre - post");
    return codes;
}

}  // namespace model
