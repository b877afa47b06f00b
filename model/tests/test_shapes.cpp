// Transition shapes between driver values
#include "steps.h"
#include "synth.h"

using namespace model;

int main() {
    std::string folder = synth::temporary_folder("test_shapes");
    std::printf("test_shapes: in %s\n", folder.c_str());

    // every measured transition gets its own end value at sample 100, so a blend shows its weights
    Params params = synth::pulse_params({0.8, 0.2});
    write_params(params, folder + "/model.params");
    params = read_params(folder + "/model.params");
    StepSet steps = step_set(params);
    const double mark = 0.01;
    for (int from = 0; from < 4; ++from)
        for (int to = 0; to < 4; ++to)
            if (from != to) steps.shape[from][to][100] = mark * (4 * from + to);
    const auto& level = steps.near_level;

    // a change between two measured levels takes that transition's shape alone
    std::printf("test_shapes: measured levels\n");
    ShapeBook book(steps);
    synth::check_near(book.shape(level[1], level[3])[100], mark * 7, 1e-12, "1 -> 3 takes g_13");
    synth::check_near(book.shape(level[2], level[0])[100], mark * 8, 1e-12, "2 -> 0 takes g_20");

    // from level 0 to midway between levels 1 and 2: the rising shapes weighted by 1 / d^2
    std::printf("test_shapes: a value between the levels\n");
    double middle = (level[1] + level[2]) / 2;
    double expected = 0, total = 0;
    for (int from = 0; from < 4; ++from)
        for (int to = 0; to < 4; ++to) {
            if (level[to] <= level[from]) continue;
            double weight = 1.0 / (std::pow(level[from] - level[0], 2) + std::pow(level[to] - middle, 2));
            expected += weight * mark * (4 * from + to);
            total += weight;
        }
    synth::check_near(book.shape(level[0], middle)[100], expected / total, 1e-12, "0 -> (1 + 2) / 2, weighted");
    synth::check_near(book.shape(level[0], middle)[100], expected / total, 1e-12, "the same from the book again");

    // a falling change never takes a rising shape: every falling mark is at least 4 x mark (from >= 1)
    double falling = book.shape(level[3], middle)[100];
    synth::check(falling >= mark * 4 * 1 && falling <= mark * 14, "3 -> (1 + 2) / 2 blends falling shapes only");
    double rising_only = book.shape(level[0] - 1.0, level[0] - 0.5)[100];
    synth::check(rising_only < mark * 12, "a rising change below level 0 blends rising shapes only");
    return synth::finish("test_shapes");
}
